#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "bench/bench.hpp"
#include "study/study.hpp"
#include "study/sweep.hpp"

namespace haloop::report {

using CornerRun = study::CornerRun;

struct ReportInput {
    const study::Study* study = nullptr;
    std::string commit;
    std::string ngspice;  // the version line that ngspice -v prints
    std::vector<CornerRun> corners;
};

// the letter's 90 nm figures
inline constexpr double letter_pushout_pct = 9.6;
inline constexpr double letter_noise_ratio = 2.1;

std::string ngspice_name(const std::string& line);  // "ngspice 45"

struct Bin {
    double low = 0, high = 0;
    int count = 0;
};

// about ten bins, each 1, 2 or 5 times a power of ten wide, over the values' range
std::vector<Bin> histogram(const std::vector<double>& values);

struct ReportFile {
    std::string name;  // inside the figure folder
    std::string text;
};

struct Report {
    std::string markdown;
    std::vector<ReportFile> files;    // CSV and gnuplot scripts
    std::vector<std::string> scripts; // the gnuplot scripts to run, each drawing one SVG
};

// figure_folder is named relative to the report
Report make_report(const ReportInput& input, const std::string& figure_folder);

// writes folder/STEM.md and its figures in folder/STEM/, each SVG drawn by gnuplot from the CSV beside it. Throws
// where gnuplot is missing or fails
void write_report(const ReportInput& input, const std::filesystem::path& markdown);

}  // namespace haloop::report
