#include "report/report.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sys/wait.h>

#include <fmt/format.h>

#include "analysis/median.hpp"
#include "error.hpp"
#include "spice/pool.hpp"

namespace haloop::report {

namespace fs = std::filesystem;

namespace {

std::string with_supply(const CornerRun& run)
{
    return fmt::format("{} ({:.2f} V)", run.corner, run.vdd);
}

// where any corner has its own supply (lowv), every corner is printed with its supply
bool names_supplies(const study::Study& study)
{
    return std::any_of(study.corners.begin(), study.corners.end(),
                       [&](const std::string& corner) { return study.supply_for(corner).has_value(); });
}

std::string corner_label(const ReportInput& input, const CornerRun& run)
{
    return names_supplies(*input.study) ? with_supply(run) : run.corner;
}

// RC and RLC pair
struct ModelPair {
    std::string corner;
    std::string label;  // the corner as printed
    bus::BusPoint point;  // the RC run
    double rc = 0, rlc = 0;  // delay ps or glitch mV

    double error_pct() const { return (rc - rlc) / rlc * 100; }
};

std::vector<ModelPair> model_pairs(const ReportInput& input, bus::Pattern pattern)
{
    std::vector<ModelPair> out;
    const auto& sweep = *input.study->bus;
    std::string part = pattern == bus::Pattern::b ? "_glitch_mv" : "_delay_ps";

    // base points with both figures
    for (const auto& run : input.corners) {
        std::map<std::string, double> known(run.bus_figures.begin(), run.bus_figures.end());
        for (const auto& point : run.bus_points) {
            if (point.pattern != pattern || point.inductance || point.sections != sweep.sections ||
                point.step != bus::default_step)
                continue;
            auto rlc = point;
            rlc.inductance = true;
            auto rc_value = known.find(point.name() + part);
            auto rlc_value = known.find(rlc.name() + part);
            if (rc_value != known.end() && rlc_value != known.end())
                out.push_back({run.corner, corner_label(input, run), point, rc_value->second, rlc_value->second});
        }
    }

    // corner and place order
    std::stable_sort(out.begin(), out.end(), [](const ModelPair& a, const ModelPair& b) {
        return std::tie(a.corner, a.point.pair, a.point.layer, a.point.edge, a.point.length) <
               std::tie(b.corner, b.point.pair, b.point.layer, b.point.edge, b.point.length);
    });
    return out;
}

std::string series_name(const ModelPair& pair)
{
    return fmt::format("{}_{}_{}_{}", pair.corner, pair.point.pair, pair.point.layer, bus::wave_name(pair.point.edge));
}

// tt r m6 1500 um fall
std::string place(const ModelPair& pair)
{
    return fmt::format("{} {} {} {:g} um {}", pair.label, pair.point.pair, pair.point.layer, pair.point.length,
                       bus::wave_name(pair.point.edge));
}

std::string series_title(const std::string& corner, const std::string& pair, const std::string& layer,
                         bus::Wave edge)
{
    return fmt::format("{} {} {} {}", corner, pair, layer, bus::wave_name(edge));
}

double nice_width(double span)
{
    double raw = span / 10;
    double power = std::pow(10, std::floor(std::log10(raw)));
    for (double factor : {1.0, 2.0, 5.0, 10.0})
        if (factor * power >= raw)
            return factor * power;
    return 10 * power;
}

const char* svg_terminal = "set terminal svg size 720,420 font \"sans,12\" background rgb \"white\"\n";

// gnuplot skips the '#' line that opens each CSV and takes the next line for the column names
const char* csv_format = "set datafile separator \",\"\nset datafile columnheaders\n";

// gnuplot lines against length
struct Plot {
    std::string name;  // stem of the SVG
    std::string xlabel, ylabel;
    std::vector<std::pair<std::string, std::string>> series;   // CSV file, title, drawn with lines and points
    std::vector<std::pair<std::string, std::string>> marks;    // CSV file, title, drawn with points alone
    std::vector<std::pair<double, std::string>> levels;        // horizontal lines

    std::string script() const
    {
        // terminal and axes
        std::string text = svg_terminal;
        text += fmt::format("set output \"{}.svg\"\n{}set key outside right\nset grid\nset xlabel \"{}\"\n"
                            "set ylabel \"{}\"\n", name, csv_format, xlabel, ylabel);

        // series, marks and levels
        std::vector<std::string> parts;
        for (const auto& [file, title] : series)
            parts.push_back(fmt::format("\"{}\" using 1:2 with linespoints title \"{}\"", file, title));
        for (const auto& [file, title] : marks)
            parts.push_back(fmt::format("\"{}\" using 1:2 with points pt 7 ps 1.2 title \"{}\"", file, title));
        for (const auto& [level, title] : levels)
            parts.push_back(fmt::format("{:.6f} with lines dt 2 title \"{}\"", level, title));

        // one plot command
        text += "plot " + parts.front();
        for (size_t k = 1; k < parts.size(); ++k)
            text += ", \\\n     " + parts[k];
        return text + "\n";
    }
};

std::string spread(const std::vector<double>& values)
{
    auto [least, greatest] = std::minmax_element(values.begin(), values.end());
    return fmt::format("{} points, from {:+.3f} % to {:+.3f} %, median {:+.3f} %", values.size(), *least, *greatest,
                       study::median(values));
}

class Writer {
public:
    Writer(const ReportInput& input, std::string folder)
        : input_(input), folder_(std::move(folder)),
          generated_(fmt::format("# generated by `haloop run {}` at {}; do not edit\n",
                                 input.study->file.generic_string(), input.commit))
    {
    }

    Report finish() { return std::move(report_); }

    void line(const std::string& text = "") { report_.markdown += text + "\n"; }

    // the generated-by line first
    void file(const std::string& name, const std::string& text) { report_.files.push_back({name, generated_ + text}); }

    void plot(const Plot& plot, const std::string& caption)
    {
        file(plot.name + ".gp", plot.script());
        report_.scripts.push_back(plot.name + ".gp");
        line(fmt::format("![{}]({}/{}.svg)", caption, folder_, plot.name));
        line();
    }

    void histogram_figure(const std::string& name, const std::string& xlabel, const std::vector<double>& values,
                          const std::string& caption)
    {
        // bins as CSV
        std::string csv = "low_pct,high_pct,count\n";
        for (const auto& bin : histogram(values))
            csv += fmt::format("{:.6g},{:.6g},{}\n", bin.low, bin.high, bin.count);
        file(name + ".csv", csv);

        // boxes script and figure
        std::string text = svg_terminal;
        text += fmt::format("set output \"{}.svg\"\n{}set style fill solid 0.5\nset grid\nset xlabel \"{}\"\n"
                            "set ylabel \"points\"\nset yrange [0:*]\n"
                            "plot \"{}.csv\" using (($1+$2)/2):3:($2-$1) with boxes notitle\n",
                            name, csv_format, xlabel, name);
        file(name + ".gp", text);
        report_.scripts.push_back(name + ".gp");
        line(fmt::format("![{}]({}/{}.svg)", caption, folder_, name));
        line();
    }

    void errors(const std::string& name, const std::string& what, const std::vector<double>& values)
    {
        line(fmt::format("{}: {}.", what, spread(values)));
        line();
        histogram_figure(name, what + " (%)", values, what);
    }

    const ReportInput& input() const { return input_; }

private:
    const ReportInput& input_;
    std::string folder_;
    std::string generated_;
    Report report_;
};

// "# Study default at 0.70 V (tt) and 0.50 V (lowv)" where corners have their own supplies
std::string title(const ReportInput& input)
{
    std::vector<std::string> supplies;
    for (const auto& run : input.corners)
        supplies.push_back(fmt::format("{:.2f} V ({})", run.vdd, run.corner));
    std::string text = "# Study " + input.study->name;
    if (names_supplies(*input.study) && !supplies.empty()) {
        auto last = supplies.back();
        supplies.pop_back();
        text += supplies.empty() ? " at " + last : fmt::format(" at {} and {}", fmt::join(supplies, ", "), last);
    }
    return text;
}

std::string bus_sentence(const study::BusSweep& sweep)
{
    // pairs, lengths, patterns, edges
    std::vector<std::string> pairs, lengths, patterns, edges;
    for (const auto& pair : sweep.pairs)
        pairs.push_back(fmt::format("{} to {} ({})", pair.driver, pair.receiver, study::pair_tag(pair)));
    for (double length : sweep.lengths)
        lengths.push_back(fmt::format("{:g}", length));
    for (auto pattern : sweep.patterns)
        patterns.push_back(bus::pattern_name(pattern));
    for (auto edge : sweep.edges)
        edges.push_back(bus::wave_name(edge));

    // sentence of the bus runs
    std::string sections = sweep.sections > 0 ? fmt::format("{} sections", sweep.sections)
                                              : "N = max(2, ceil(l / 250 um)) sections";
    return fmt::format("The bus runs drive the {} victim from {} at {} um, patterns {}, edges {}, with {} and a "
                       "{:g} ps step, a 20 to 80 % input ramp of {:g} ps and a {:g} fF load on each receiver. {}",
                       fmt::join(sweep.layers, " and "), fmt::join(pairs, ", "), fmt::join(lengths, ", "),
                       fmt::join(patterns, ", "), fmt::join(edges, " and "), sections, bus::default_step,
                       sweep.ramp_2080, sweep.load, bus::step_limit_sentence(bus::default_step));
}

void write_header(Writer& writer)
{
    // title and generated-by line
    const auto& input = writer.input();
    const auto& study = *input.study;
    std::vector<std::string> corners;
    for (const auto& run : input.corners)
        corners.push_back(with_supply(run));
    writer.line(title(input));
    writer.line();
    writer.line(fmt::format("Generated by `haloop run {}` at {} with {}, corners {}. Do not edit.",
                            study.file.generic_string(), input.commit, ngspice_name(input.ngspice),
                            fmt::join(corners, ", ")));
    writer.line();

    // bus runs
    if (!study.bus)
        return;
    writer.line(bus_sentence(*study.bus));
    writer.line();
}

void write_model_table(Writer& writer, const std::vector<ModelPair>& pairs, bool glitch)
{
    // column heads
    if (glitch) {
        writer.line("| corner | pair | layer | edge | length (um) | RC glitch (mV) | RLC glitch (mV) | noise ratio |");
        writer.line("|---|---|---|---|---|---|---|---|");
    } else {
        writer.line("| corner | pair | layer | edge | length (um) | RC delay (ps) | RLC delay (ps) | pushout (ps) | "
                    "pushout (%) |");
        writer.line("|---|---|---|---|---|---|---|---|---|");
    }

    // a row for each pair
    for (const auto& pair : pairs) {
        std::string start = fmt::format("| {} | {} | {} | {} | {:g} | {:.2f} | {:.2f} |", pair.label, pair.point.pair,
                                        pair.point.layer, bus::wave_name(pair.point.edge), pair.point.length, pair.rc,
                                        pair.rlc);
        if (glitch)
            writer.line(fmt::format("{} {:.5f} |", start, pair.rlc / pair.rc));
        else
            writer.line(fmt::format("{} {:+.3f} | {:+.3f} |", start, pair.rlc - pair.rc,
                                    (pair.rlc - pair.rc) / pair.rc * 100));
    }
    writer.line();
}

bool has_curve(const std::vector<ModelPair>& pairs)
{
    std::map<std::string, int> counts;
    for (const auto& pair : pairs)
        if (++counts[series_name(pair)] >= 2)
            return true;
    return false;
}

void draw_pushout(Writer& writer, const std::vector<ModelPair>& pairs)
{
    // one CSV per series
    Plot plot{"pushout", "length (um)", "pushout (ps)", {}, {}, {{0, "0"}}};
    std::map<std::string, std::string> csv;
    std::vector<std::string> order;
    for (const auto& pair : pairs) {
        auto name = "pushout_" + series_name(pair);
        if (!csv.count(name)) {
            order.push_back(name);
            csv[name] = "length_um,pushout_ps\n";
            plot.series.push_back({name + ".csv", series_title(pair.label, pair.point.pair, pair.point.layer,
                                                               pair.point.edge)});
        }
        csv[name] += fmt::format("{:g},{:.6g}\n", pair.point.length, pair.rlc - pair.rc);
    }

    // CSV files and figure
    for (const auto& name : order)
        writer.file(name + ".csv", csv[name]);
    writer.plot(plot, "pushout against length");
}

void write_pushout(Writer& writer, std::vector<std::string>& missing)
{
    auto pairs = model_pairs(writer.input(), bus::Pattern::a);
    if (pairs.empty()) {
        missing.push_back("the pushout (pattern a, RC and RLC), which studies/noise.toml computes");
        return;
    }

    // pattern a table
    writer.line("## Pushout");
    writer.line();
    writer.line(fmt::format("The pushout is the RLC minus the RC far-end delay of pattern a, {}.",
                            bus::pattern_meaning(bus::Pattern::a)));
    writer.line();
    write_model_table(writer, pairs, false);

    // pattern c table
    auto along = model_pairs(writer.input(), bus::Pattern::c);
    if (!along.empty()) {
        writer.line(fmt::format("Pattern c, {}, gives these delays.", bus::pattern_meaning(bus::Pattern::c)));
        writer.line();
        write_model_table(writer, along, false);
    }

    // pushout curves
    if (!has_curve(pairs)) {
        missing.push_back("the pushout against length, which needs two lengths or more (studies/noise.toml)");
        return;
    }
    draw_pushout(writer, pairs);
}

const study::NoiseOutcome* noise_of(const CornerRun& run)
{
    return run.noise && run.noise->ok ? &*run.noise : nullptr;
}

void add_curve(Writer& writer, Plot& plot, const CornerRun& run, const std::string& label,
               const study::NoiseCurve& curve)
{
    // curve CSV and series
    auto name = fmt::format("noise_ratio_{}_{}", run.corner, curve.prefix());
    std::string csv = "length_um,noise_ratio\n";
    for (const auto& point : curve.points)
        csv += fmt::format("{:g},{:.6f}\n", point.length, point.ratio);
    writer.file(name + ".csv", csv);
    plot.series.push_back({name + ".csv", series_title(label, curve.pair, curve.layer, curve.edge)});

    // a curve that crosses no level gets no marks, so that gnuplot reads no empty file
    std::string marks;
    for (const auto& found : curve.thresholds)
        for (const auto& crossing : found.crossings)
            marks += fmt::format("{:.1f},{:.6f}\n", crossing.interpolated(found.level), found.level);
    if (marks.empty())
        return;
    writer.file(name + "_crossings.csv", "length_um,level\n" + marks);
    plot.marks.push_back({name + "_crossings.csv", fmt::format("crossings, {}", bus::wave_name(curve.edge))});
}

bool draw_noise_ratio(Writer& writer, const CornerRun& run, const study::NoiseOutcome& noise)
{
    // figure per pair and layer
    auto label = corner_label(writer.input(), run);
    std::set<std::pair<std::string, std::string>> plots;
    for (const auto& curve : noise.curves)
        plots.insert({curve.pair, curve.layer});
    for (const auto& [pair, layer] : plots) {
        Plot plot{fmt::format("noise_ratio_{}_{}_{}", run.corner, pair, layer), "length (um)", "noise ratio",
                  {}, {}, {}};

        // every edge and level
        for (const auto& curve : noise.curves)
            if (curve.pair == pair && curve.layer == layer)
                add_curve(writer, plot, run, label, curve);
        for (size_t level = 0; level < noise.levels.size(); ++level)
            plot.levels.push_back({noise.levels[level], level == 1 ? fmt::format("1 + u ({:.5f})", noise.levels[level])
                                                                   : fmt::format("{:g}", noise.levels[level])});
        writer.plot(plot, fmt::format("noise ratio against length, {} {} {}", label, pair, layer));
    }
    return !plots.empty();
}

void write_noise_ratio(Writer& writer, std::vector<std::string>& missing)
{
    auto pairs = model_pairs(writer.input(), bus::Pattern::b);
    if (pairs.empty()) {
        missing.push_back("the noise ratio (pattern b, RC and RLC), which studies/noise.toml computes");
        return;
    }

    // pattern b table
    writer.line("## Noise ratio");
    writer.line();
    writer.line(fmt::format("The noise ratio is the RLC over the RC far-end glitch of pattern b, {}.",
                            bus::pattern_meaning(bus::Pattern::b)));
    writer.line();
    write_model_table(writer, pairs, true);

    // curves of every corner
    bool drawn = false;
    for (const auto& run : writer.input().corners)
        if (const auto* noise = noise_of(run))
            drawn = draw_noise_ratio(writer, run, *noise) || drawn;
    if (!drawn)
        missing.push_back("the noise ratio against length and its crossings, which studies/noise.toml computes");
}

std::string threshold_row(const std::string& label, const study::NoiseCurve& curve, size_t level)
{
    const auto& found = curve.thresholds[level];
    std::vector<std::string> steps;
    for (const auto& crossing : found.crossings)
        steps.push_back(std::to_string(crossing.steps));
    std::string name = level == 1 ? fmt::format("1 + u = {:.5f}", found.level) : fmt::format("{:g}", found.level);
    return fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} |", label, curve.pair, curve.layer,
                       bus::wave_name(curve.edge), name, found.words(), found.crossings.size(),
                       steps.empty() ? "none" : fmt::format("{}", fmt::join(steps, ", ")));
}

void write_threshold_table(Writer& writer)
{
    const auto& input = writer.input();

    // rows of curve levels
    writer.line("| corner | pair | layer | edge | level | threshold | crossings | bisection steps |");
    writer.line("|---|---|---|---|---|---|---|---|");
    for (const auto& run : input.corners) {
        const auto* noise = noise_of(run);
        if (!noise)
            continue;
        auto label = corner_label(input, run);
        for (const auto& curve : noise->curves)
            for (size_t level = 0; level < curve.thresholds.size(); ++level)
                writer.line(threshold_row(label, curve, level));
    }
    writer.line();
}

void write_windows(Writer& writer, const std::vector<study::LayerWindow>& windows)
{
    writer.line("The window of Ismail, Friedman and Neves (Figures of merit to characterize the importance of on-chip "
                "inductance, IEEE Transactions on VLSI Systems, 1999), tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), "
                "takes L from the loop check of the victim alone at 5 GHz, C to ground and every neighbour, and tr the "
                "10 to 90 % time of the input ramp. An inverted window is empty.");
    writer.line();
    writer.line("| layer | R (ohm/um) | L (pH/um) | C (fF/um) | tr (ps) | window |");
    writer.line("|---|---|---|---|---|---|");
    for (const auto& window : windows)
        writer.line(fmt::format("| {} | {:.4g} | {:.4g} | {:.4g} | {:.4g} | {} |", window.layer, window.resistance,
                                window.inductance * 1e12, window.capacitance * 1e15, window.rise_time * 1e12,
                                window.window.words()));
    writer.line();
}

void write_thresholds(Writer& writer, std::vector<std::string>& missing)
{
    // first corner that ran noise
    const auto& input = writer.input();
    auto first = std::find_if(input.corners.begin(), input.corners.end(),
                              [](const CornerRun& run) { return noise_of(run) != nullptr; });
    if (first == input.corners.end()) {
        missing.push_back("the noise sweep and the threshold length, which studies/noise.toml computes");
        missing.push_back("the inductance window of Ismail, Friedman and Neves, which studies/noise.toml computes");
        return;
    }

    // threshold text, table and windows
    const auto& noise = *noise_of(*first);
    writer.line("## Threshold length");
    writer.line();
    writer.line(fmt::format("Each threshold is the first length at which the noise ratio exceeds the level. A "
                            "crossing between two lengths of the sweep is bisected with new RC and RLC runs until "
                            "its bracket is at most {:g} um wide or {} steps are taken, and its length is "
                            "interpolated linearly inside the last bracket. u = {:.5f} is the noise ratio's "
                            "convergence uncertainty from {}.", study::bisection_width, study::bisection_steps,
                            noise.u, input.study->noise->uncertainty_report.generic_string()));
    writer.line();
    write_threshold_table(writer);
    write_windows(writer, noise.windows);
}

// per cent errors, all corners
struct Errors {
    std::vector<double> delays, glitches;      // RC against RLC, patterns a and b
    std::vector<double> cell_delays, cell_slews;
    std::vector<double> stages, paths;         // OpenSTA against ngspice
};

std::vector<double> rc_errors(const std::vector<ModelPair>& pairs)
{
    std::vector<double> values;
    for (const auto& pair : pairs)
        values.push_back(pair.error_pct());
    return values;
}

Errors collect_errors(const ReportInput& input)
{
    // bus errors
    Errors errors;
    errors.delays = rc_errors(model_pairs(input, bus::Pattern::a));
    errors.glitches = rc_errors(model_pairs(input, bus::Pattern::b));

    // cell errors
    for (const auto& run : input.corners)
        if (run.cells)
            for (const auto& error : run.cells->errors) {
                errors.cell_delays.push_back(error.delay_error);
                errors.cell_slews.push_back(error.slew_error);
            }

    // sta errors
    for (const auto& run : input.corners)
        for (const auto& outcome : run.sta) {
            for (const auto& stage : outcome.stages)
                errors.stages.push_back(stage.error());
            for (const auto& path : outcome.paths)
                errors.paths.push_back(path.error());
        }
    return errors;
}

void write_errors(Writer& writer, std::vector<std::string>& missing)
{
    // sections not computed
    auto errors = collect_errors(writer.input());
    if (errors.cell_delays.empty())
        missing.push_back("the cells' delay and slew against the kit's tables, which studies/ci-cells.toml computes");
    if (errors.stages.empty())
        missing.push_back("OpenSTA's stage and path delays against ngspice, which studies/ci-sta.toml computes");
    if (errors.delays.empty() && errors.glitches.empty() && errors.cell_delays.empty() && errors.stages.empty())
        return;

    // error histograms
    writer.line("## Errors");
    writer.line();
    writer.line("Each histogram counts the points of every corner. The RC model's error is (RC - RLC) / RLC.");
    writer.line();
    if (!errors.delays.empty())
        writer.errors("rc_delay_error", "RC against RLC in far-end delay, pattern a", errors.delays);
    if (!errors.glitches.empty())
        writer.errors("rc_glitch_error", "RC against RLC in far-end glitch, pattern b", errors.glitches);
    if (!errors.cell_delays.empty()) {
        writer.errors("cell_delay_error", "Cell delay against the kit's tables", errors.cell_delays);
        writer.errors("cell_slew_error", "Cell slew against the kit's tables", errors.cell_slews);
    }
    if (!errors.stages.empty()) {
        writer.errors("sta_stage_error", "OpenSTA stage delay against ngspice", errors.stages);
        writer.errors("sta_path_error", "OpenSTA path delay against ngspice", errors.paths);
    }
}

void write_derate(Writer& writer, std::vector<std::string>& missing)
{
    const auto& input = writer.input();
    bool any = false;
    for (const auto& run : input.corners)
        any = any || !run.derate.empty();
    if (!any) {
        missing.push_back("the net derate and the late SPEF, which studies/ci-derate.toml computes for the m6 wire "
                          "class of BUFx10_ASAP7_75t_R at tt");
        return;
    }

    // derate of every corner
    writer.line("## Net derate");
    writer.line();
    writer.line("| corner | figure | value |");
    writer.line("|---|---|---|");
    for (const auto& run : input.corners)
        for (const auto& [name, value] : study::derate_figures(run.derate))
            writer.line(fmt::format("| {} | {} | {:.6g} |", corner_label(input, run), name, value));
    writer.line();
}

void write_letter(Writer& writer)
{
    auto delays = model_pairs(writer.input(), bus::Pattern::a);
    auto glitches = model_pairs(writer.input(), bus::Pattern::b);
    if (delays.empty() && glitches.empty())
        return;

    // letter table head
    writer.line("## Beside the letter");
    writer.line();
    writer.line(fmt::format("The letter of Qi et al. gives a {:g} % pushout and a noise ratio of {:g} at 90 nm. They "
                            "are printed beside this study's largest figures for comparison only, and are no pass "
                            "mark.", letter_pushout_pct, letter_noise_ratio));
    writer.line();
    writer.line("| figure | the letter, 90 nm | this study | corner, pair, layer, length and edge |");
    writer.line("|---|---|---|---|");

    // largest pushout and noise ratio
    if (!delays.empty()) {
        auto pushout = [](const ModelPair& pair) { return (pair.rlc - pair.rc) / pair.rc * 100; };
        auto largest = std::max_element(delays.begin(), delays.end(), [&](const ModelPair& a, const ModelPair& b) {
            return pushout(a) < pushout(b);
        });
        writer.line(fmt::format("| pushout | {:g} % | {:+.3f} % | {} |", letter_pushout_pct, pushout(*largest),
                                place(*largest)));
    }
    if (!glitches.empty()) {
        auto largest = std::max_element(glitches.begin(), glitches.end(), [](const ModelPair& a, const ModelPair& b) {
            return a.rlc / a.rc < b.rlc / b.rc;
        });
        writer.line(fmt::format("| noise ratio | {:g} | {:.5f} | {} |", letter_noise_ratio,
                                largest->rlc / largest->rc, place(*largest)));
    }
    writer.line();
}

void write_missing(Writer& writer, std::vector<std::string> missing)
{
    // sections other studies compute
    const auto& study = *writer.input().study;
    if (!study.convergence)
        missing.push_back("the convergence of the section count and step, which studies/convergence.toml computes "
                          "(reports/convergence.md)");
    missing.push_back("Haloop's own Liberty, which `haloop characterise` writes (studies/ci-lib.toml for the CI "
                      "sample, studies/lib.toml for the six study cells) and signoff/haloop-lib.toml judges at tt "
                      "and lowv");
    bool reads_haloop = std::any_of(study.sta.begin(), study.sta.end(), [](const study::StaSample& sample) {
        return sample.liberty == study::LibertyFrom::haloop;
    });
    if (!reads_haloop)
        missing.push_back("OpenSTA's timing with Haloop's own Liberty at lowv and past the kit's tables, which "
                          "studies/ci-lib-sta.toml computes for the R pair at tt and lowv and studies/sta.toml "
                          "computes with the full library of studies/lib.toml up to 3000 um at tt");
    bool lowv_noise =
        study.noise && std::find(study.corners.begin(), study.corners.end(), "lowv") != study.corners.end();
    if (!lowv_noise)
        missing.push_back("the noise sweep at lowv, which studies/noise.toml computes beside tt (reports/noise.md)");
    missing.push_back("the pushout, noise thresholds and derate of every wire class, length band and corner, which no "
                      "study computes yet (plan:study:classes in signoff/pending)");

    // list of sections
    writer.line("## Not computed");
    writer.line();
    writer.line("This study did not compute:");
    writer.line();
    for (const auto& entry : missing)
        writer.line("- " + entry);
}

}  // namespace

std::string ngspice_name(const std::string& line)
{
    static const std::regex form(R"(ngspice-([0-9]+(\.[0-9]+)*\+?)( : .*)?)");
    std::smatch match;
    auto text = spice::version_text(line);
    if (!std::regex_match(text, match, form))
        throw Error(fmt::format("can't read ngspice's version from \"{}\"", line));
    return "ngspice " + match[1].str();
}

std::vector<Bin> histogram(const std::vector<double>& values)
{
    // finite values
    if (values.empty())
        return {};
    for (double value : values)
        if (!std::isfinite(value))
            throw Error(fmt::format("a histogram can't hold {}", value));

    // bin width and count
    auto [least, greatest] = std::minmax_element(values.begin(), values.end());
    double span = *greatest - *least;
    double width = nice_width(span > 0 ? span : std::max(std::abs(*least), 1e-6) * 0.1);
    double low = std::floor(*least / width) * width;
    int count = std::max(1, static_cast<int>(std::floor((*greatest - low) / width)) + 1);

    // one bin for each value
    std::vector<Bin> bins;
    for (int k = 0; k < count; ++k)
        bins.push_back({low + k * width, low + (k + 1) * width, 0});
    for (double value : values) {
        int index = std::clamp(static_cast<int>(std::floor((value - low) / width)), 0, count - 1);
        ++bins[index].count;
    }
    return bins;
}

Report make_report(const ReportInput& input, const std::string& figure_folder)
{
    // input checks
    if (!input.study)
        throw Error("a report needs its study");
    for (const auto& run : input.corners)
        if (!std::isfinite(run.vdd) || run.vdd <= 0)
            throw Error(fmt::format("corner {} of the report has no supply (vdd {})", run.corner, run.vdd));

    // sections in order
    Writer writer(input, figure_folder);
    std::vector<std::string> missing;
    write_header(writer);
    if (input.study->bus) {
        write_pushout(writer, missing);
        write_noise_ratio(writer, missing);
    } else {
        missing.push_back("the bus runs, the pushout and the noise ratio, which studies/noise.toml computes");
    }
    write_thresholds(writer, missing);
    write_errors(writer, missing);
    write_derate(writer, missing);
    if (input.study->bus)
        write_letter(writer);
    write_missing(writer, missing);
    return writer.finish();
}

void write_report(const ReportInput& input, const fs::path& markdown)
{
    auto stem = markdown.stem().string();
    auto folder = markdown.parent_path() / stem;

    // the report is made before the folder is touched, so that a refused input leaves no folder behind
    auto report = make_report(input, stem);

    // folder and its files
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file())
            fs::remove(entry.path());
    auto write = [](const fs::path& path, const std::string& text) {
        std::ofstream file(path, std::ios::binary);
        file << text;
        if (!file)
            throw Error(fmt::format("can't write {}", path.string()));
    };
    for (const auto& file : report.files)
        write(folder / file.name, file.text);

    // SVG figures
    for (const auto& script : report.scripts) {
        auto log = folder / (script + ".log");
        int status = spice::run_tool({"gnuplot", script}, folder, log);
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw Error(fmt::format("gnuplot failed on {}, see {}", (folder / script).string(), log.string()));
        fs::remove(log);
    }

    // markdown file
    write(markdown, report.markdown);
}

}  // namespace haloop::report
