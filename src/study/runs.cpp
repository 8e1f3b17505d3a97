#include "study/runs.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "study/bisection.hpp"

namespace haloop::study {

namespace {

const Pair& pair_of(const BusSweep& sweep, const std::string& tag)
{
    for (const auto& pair : sweep.pairs)
        if (pair_tag(pair) == tag)
            return pair;
    throw Error(fmt::format("no pair of the sweep has the tag {}", tag));
}

}  // namespace

const std::vector<std::string> sta_path_parts = {"sta_stage_ps", "spice_stage_ps", "sta_path_ps", "spice_path_ps",
                                                 "sta_wire_ps", "sta_slew_ps", "spice_slew_ps"};

std::vector<bus::BusPoint> sta_points(const StaSample& sample)
{
    std::vector<bus::BusPoint> points;
    auto add = [&](double length, bus::Pattern pattern, bus::Wave edge) {
        bus::BusPoint point;
        point.pair = pair_tag(sample.pair);
        point.layer = sample.layer;
        point.length = length;
        point.pattern = pattern;
        point.inductance = false;
        point.edge = edge;
        point.ramp = sample.ramp_2080 / 0.6;
        point.load = sample.load;
        points.push_back(point);
    };

    // pattern c runs
    for (double length : sample.plain_lengths)
        for (auto edge : sample.plain_edges)
            add(length, bus::Pattern::c, edge);

    // pattern a runs
    for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
        for (double length : *lengths)
            for (auto edge : sample.edges)
                add(length, bus::Pattern::a, edge);
    return points;
}

PairPlan plan_sta(const Source& source, const StaSample& sample)
{
    return plan_pair(source, sample.pair, sta_points(sample));
}

std::vector<std::string> sta_figure_names(const std::vector<StaSample>& samples)
{
    std::vector<std::string> names = {"paths_compared", "paths_beyond_table", "least_table_headroom_pct"};
    for (const auto& sample : samples) {
        for (auto edge : sample.edges)
            names.push_back(fmt::format("{}_opposite_factor_{}", pair_tag(sample.pair), bus::wave_name(edge)));
        for (const auto& point : sta_points(sample))
            for (const auto& part : sta_path_parts)
                names.push_back(point.name() + "_" + part);
    }
    return names;
}

const Refinement derate_finer_sections{2, bus::default_step, {}, {}, {}};
const Refinement derate_shorter_step{1, 1, {}, {}, {}};

bus::BusPoint derate_point(const DerateSample& sample, double length, bool inductance, bus::Wave edge)
{
    bus::BusPoint point;
    point.pair = pair_tag(sample.pair);
    point.layer = sample.layer;
    point.length = length;
    point.pattern = bus::Pattern::a;
    point.inductance = inductance;
    point.edge = edge;
    point.ramp = sample.ramp_2080 / 0.6;
    point.load = sample.load;
    return point;
}

std::vector<bus::BusPoint> derate_points(const DerateSample& sample)
{
    std::vector<bus::BusPoint> points;

    // fit and check runs
    for (auto edge : sample.edges)
        for (const auto* lengths : {&sample.train_lengths, &sample.check_lengths})
            for (double length : *lengths)
                for (bool inductance : {false, true})
                    points.push_back(derate_point(sample, length, inductance, edge));

    // refined runs
    for (auto edge : sample.edges)
        for (double length : sample.train_lengths)
            for (const auto* refinement : {&derate_finer_sections, &derate_shorter_step})
                for (bool inductance : {false, true})
                    points.push_back(refined(derate_point(sample, length, inductance, edge), *refinement));
    return points;
}

PairPlan plan_derate(const Source& source, const DerateSample& sample)
{
    return plan_pair(source, sample.pair, derate_points(sample));
}

std::vector<bus::BusPoint> ratio_points(const BusSweep& sweep, const std::string& pair, const std::string& layer,
                                        bus::Wave edge, double length)
{
    auto one = sweep;
    one.layers.assign(1, layer);
    one.lengths.assign(1, length);
    one.patterns.assign(1, bus::Pattern::b);
    one.models = {false, true};
    one.edges.assign(1, edge);
    auto points = sweep_points(one, pair_of(sweep, pair));
    if (points.size() != 2)
        throw Error(fmt::format("{} {} {} at {} um is left out of the sweep, so it has no noise ratio", pair, layer,
                                bus::wave_name(edge), length));
    return points;
}

AssumedBisection assumed_bisection(const Source& source, const BusSweep& sweep, const NoiseSweep& noise,
                                   const std::function<double(const spice::Deck&)>& charge)
{
    // sorted lengths
    auto lengths = sweep.lengths;
    if (lengths.size() < 2)
        throw Error(fmt::format("a noise sweep needs two lengths or more to bisect between, and has {}",
                                lengths.size()));
    std::sort(lengths.begin(), lengths.end());

    AssumedBisection out;
    size_t levels = 2 + noise.levels.size();
    size_t intervals = lengths.size() - 1;
    for (const auto& pair : sweep.pairs)
        for (const auto& layer : sweep.layers)
            for (auto edge : sweep.edges) {
                // steps of each interval
                double seconds = 0, runs = 0;
                for (size_t k = 0; k < intervals; ++k) {
                    Bracket bracket{lengths[k], 0, lengths[k + 1], 1, true, 0};
                    int steps = 0;
                    while (auto length = next_length(bracket)) {
                        bracket = narrowed(bracket, *length, 0, 0.5);
                        ++steps;
                    }
                    if (steps == 0)
                        continue;
                    double middle = std::round((lengths[k] + lengths[k + 1]) / 2);
                    auto plan = plan_pair(source, pair, ratio_points(sweep, pair_tag(pair), layer, edge, middle));
                    for (const auto& deck : plan.decks)
                        seconds += steps * charge(deck) / intervals;
                    runs += steps * plan.decks.size() / double(intervals);
                }

                // every level alike
                for (size_t level = 0; level < levels; ++level) {
                    out.seconds.push_back(seconds);
                    out.runs += runs;
                }
            }
    return out;
}

}  // namespace haloop::study
