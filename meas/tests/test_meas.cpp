#include "figures.hpp"
#include "wave.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

namespace {

constexpr double ns = 1e-9, ps = 1e-12, vdd = 1.8;
const double pi = std::acos(-1.0);

struct Failure {
    std::string what;
};

void expect(bool ok, const std::string& what)
{
    if (!ok)
        throw Failure{what};
}

void near(double got, double want, double tolerance, const std::string& what)
{
    if (!(std::fabs(got - want) <= tolerance)) {
        std::ostringstream text;
        text << what << ": got " << got << ", want " << want;
        throw Failure{text.str()};
    }
}

void fails(const std::function<void()>& action, const std::string& fragment)
{
    try {
        action();
    } catch (const Error& error) {
        const std::string message = error.what();
        expect(message.find(fragment) != std::string::npos,
               "error '" + message + "' does not mention '" + fragment + "'");
        return;
    }
    throw Failure{"no error, expected one about '" + fragment + "'"};
}

// waveforms

struct Wave {
    std::vector<double> time, value;
};

// irregular steps of 3 to 13 ps, as a transient would give
std::vector<double> grid(double end)
{
    static const double steps[] = {5 * ps, 11 * ps, 7 * ps, 13 * ps, 3 * ps};
    std::vector<double> time{0};
    for (std::size_t i = 0; time.back() < end; ++i)
        time.push_back(time.back() + steps[i % 5]);
    return time;
}

Wave sample(const std::vector<double>& time, const std::function<double(double)>& shape)
{
    Wave wave{time, {}};
    for (double t : time)
        wave.value.push_back(shape(t));
    return wave;
}

Wave piecewise(const std::vector<double>& time, const std::vector<std::pair<double, double>>& corners)
{
    Wave wave{time, {}};
    std::size_t k = 0;
    for (double t : time) {
        while (k + 1 < corners.size() && corners[k + 1].first <= t)
            ++k;
        if (k + 1 == corners.size() || t <= corners[k].first) {
            wave.value.push_back(corners[k].second);
            continue;
        }
        const auto& [t0, v0] = corners[k];
        const auto& [t1, v1] = corners[k + 1];
        wave.value.push_back(v0 + (t - t0) * (v1 - v0) / (t1 - t0));
    }
    return wave;
}

// starts low, 40 ps ramps centred on the given mid-rail times
Wave logic(const std::vector<double>& time, std::vector<double> rises, std::vector<double> falls)
{
    std::vector<std::pair<double, bool>> steps;
    for (double t : rises)
        steps.emplace_back(t, true);
    for (double t : falls)
        steps.emplace_back(t, false);
    std::sort(steps.begin(), steps.end());
    std::vector<std::pair<double, double>> corners{{0, 0}};
    for (const auto& [t, up] : steps) {
        corners.emplace_back(t - 20 * ps, up ? 0 : vdd);
        corners.emplace_back(t + 20 * ps, up ? vdd : 0);
    }
    return piecewise(time, corners);
}

// files

std::string folder;

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string wrdata(const std::vector<std::string>& names, const std::vector<const Wave*>& waves)
{
    std::ostringstream text;
    text << " time";
    for (const auto& name : names)
        text << "            " << name;
    text << " \n";
    char field[32];
    for (std::size_t i = 0; i < waves[0]->time.size(); ++i) {
        std::snprintf(field, sizeof field, " %.12e", waves[0]->time[i]);
        text << field;
        for (const Wave* wave : waves) {
            std::snprintf(field, sizeof field, "  %.10e", wave->value[i]);
            text << field;
        }
        text << " \n";
    }
    return text.str();
}

// reading

void test_read_good()
{
    const Table table = read_table(write_file("good.txt",
        " time            v(xtop.a)       i(vdd) \n"
        " 0.00000000e+00  1.00000000e-01 -2.50000000e-03 \n"
        "\n"
        " 1.00000000e-12  2.00000000e-01 -3.50000000e-03 \r\n"
        " 3.50000000e-12  1.80000000e+00  4.00000000e-03 \n"));
    expect(table.names.size() == 3, "three columns");
    near(table.time()[2], 3.5 * ps, 1e-24, "third time");
    near(table.column("V(XTOP.A)")[1], 0.2, 1e-15, "column by name in another case");
    near(table.column("i(vdd)")[0], -2.5e-3, 1e-18, "negative value");
    near(table.column("xtop.a")[2], 1.8, 1e-15, "node name without v()");
    expect(table.column("i(vdd)").size() == 3, "blank line skipped");
}

void test_read_missing_file()
{
    fails([] { read_table(folder + "/absent.txt"); }, "cannot open");
}

void test_read_empty_file()
{
    fails([] { read_table(write_file("empty.txt", "")); }, "empty file");
    fails([] { read_table(write_file("blank.txt", "\n  \n")); }, "empty file");
    fails([] { read_table(write_file("header_only.txt", " time v(a)\n")); }, "no data rows");
}

void test_read_bad_header()
{
    fails([] { read_table(write_file("no_names.txt", " 0.0 1.0\n 1e-12 1.0\n")); }, "header");
    fails([] { read_table(write_file("two_scales.txt", " time v(a) time v(b)\n 0 1 0 1\n")); },
          "wr_singlescale");
}

void test_read_wrong_field_count()
{
    fails([] { read_table(write_file("short.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 1\n")); },
          "short.txt:3: 2 fields");
    fails([] { read_table(write_file("long.txt", " time v(a)\n 0 1\n 1e-12 1 2\n")); }, "3 fields");
}

void test_read_bad_number()
{
    fails([] { read_table(write_file("letters.txt", " time v(a)\n 0 1\n 1e-12 abc\n")); },
          "'abc' is not a number");
    fails([] { read_table(write_file("tail.txt", " time v(a)\n 0 1.0x\n")); }, "not a number");
    fails([] { read_table(write_file("nan.txt", " time v(a)\n 0 nan\n")); }, "not a number");
}

void test_read_time_not_increasing()
{
    fails([] { read_table(write_file("equal.txt", " time v(a)\n 0 1\n 1e-12 1\n 1e-12 1\n")); },
          "equal.txt:4: time 1e-12 does not increase");
    fails([] { read_table(write_file("back.txt", " time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n")); },
          "does not increase");
}

void test_read_missing_column()
{
    const Table table = read_table(write_file("one.txt", " time v(a)\n 0 1\n"));
    fails([&] { table.column("v(b)"); }, "no column 'v(b)'");
    fails([&] { table.column("b"); }, "no column 'b'");
    fails([&] { table.column("a)"); }, "no column");
}

void test_parse_number()
{
    near(parse_number("200n"), 200 * ns, 1e-20, "200n");
    near(parse_number("1.5p"), 1.5 * ps, 1e-24, "1.5p");
    near(parse_number("-1e-9"), -1 * ns, 1e-24, "-1e-9");
    near(parse_number("2k"), 2000, 1e-12, "2k");
    fails([] { parse_number("x"); }, "not a number");
    fails([] { parse_number("3q"); }, "not a number");
}

// edges

void test_edges_square()
{
    const std::vector<double> rises{1 * ns, 3.3 * ns, 5.7 * ns}, falls{2.1 * ns, 4.05 * ns, 6.6 * ns};
    const Wave wave = logic(grid(8 * ns), rises, falls);
    const auto found = logic_edges(wave.time, wave.value, vdd);
    const auto up = edge_times(found, true), down = edge_times(found, false);
    expect(up.size() == 3 && down.size() == 3, "three edges each way");
    for (int k = 0; k < 3; ++k) {
        near(up[k], rises[k], 1e-16, "rising edge " + std::to_string(k));
        near(down[k], falls[k], 1e-16, "falling edge " + std::to_string(k));
    }
    expect(found[0].rising && !found[1].rising, "edges in time order");
}

void test_edges_threshold()
{
    const Wave ramp = piecewise(grid(4 * ns), {{0, 0}, {1 * ns, 0}, {2 * ns, vdd}, {3 * ns, vdd}, {3.5 * ns, 0}});
    const auto quarter = find_edges(ramp.time, ramp.value, vdd / 4, 0.1);
    expect(quarter.size() == 2, "two edges at a quarter of vdd");
    near(quarter[0].time, 1.25 * ns, 1e-16, "rise at a quarter");
    near(quarter[1].time, 3.375 * ns, 1e-16, "fall at a quarter");
    const auto half = logic_edges(ramp.time, ramp.value, vdd);
    near(half[0].time, 1.5 * ns, 1e-16, "rise at half");
    near(half[1].time, 3.25 * ns, 1e-16, "fall at half");
}

void test_edges_glitch_and_runt()
{
    const auto time = grid(5 * ns);
    const Wave glitch = piecewise(time, {{0, 0}, {1 * ns, 1.0}, {1.1 * ns, 0.8}, {1.2 * ns, vdd}, {3 * ns, vdd}, {3.1 * ns, 0}});
    const auto found = logic_edges(glitch.time, glitch.value, vdd);
    expect(found.size() == 2 && found[0].rising && !found[1].rising, "one edge each way");
    expect(found[0].time > 1 * ns && found[0].time < 1.2 * ns, "rise inside the glitch");

    const Wave runt = piecewise(time, {{0, 0}, {1 * ns, 1.0}, {1.2 * ns, 0}});
    expect(logic_edges(runt.time, runt.value, vdd).empty(), "runt gives no edge");

    const Wave high = piecewise(time, {{0, vdd}, {2 * ns, vdd}, {2.1 * ns, 0}});
    const auto start_high = logic_edges(high.time, high.value, vdd);
    expect(start_high.size() == 1 && !start_high[0].rising, "a wave that starts high falls once");
}

// lock

constexpr double period = 12.5 * ns;

struct LockWaves {
    Wave a, b;
};

// b's rising edge in cycle k sits errors[k] after a's rising edge in cycle k + 1, and the
// extra b edges lie more than half a period outside the a edges
LockWaves lock_waves(const std::vector<double>& errors, bool extra_b)
{
    std::vector<double> a_rise, a_fall, b_rise, b_fall;
    if (extra_b) {
        b_rise.push_back(10 * ns - 0.6 * period);
        b_fall.push_back(b_rise.back() + 0.05 * period);
    }
    for (std::size_t k = 0; k <= errors.size(); ++k) {
        a_rise.push_back(10 * ns + k * period);
        a_fall.push_back(a_rise.back() + period / 2);
    }
    for (std::size_t k = 0; k < errors.size(); ++k) {
        b_rise.push_back(a_rise[k + 1] + errors[k] * ps);
        b_fall.push_back(b_rise.back() + period / 4);
    }
    if (extra_b) {
        b_rise.push_back(a_rise.back() + 0.9 * period);
        b_fall.push_back(b_rise.back() + 0.05 * period);
    }
    const auto time = grid(a_rise.back() + period);
    return {logic(time, a_rise, a_fall), logic(time, b_rise, b_fall)};
}

Lock measure_lock(const LockWaves& waves, std::size_t hold)
{
    const auto a = edge_times(logic_edges(waves.a.time, waves.a.value, vdd), true);
    const auto b = edge_times(logic_edges(waves.b.time, waves.b.value, vdd), true);
    return lock_error(a, b, hold);
}

const std::vector<double> hold_errors{-9, 2, -3, 1, 4, 0.5, -2, 3, 1, -1, 2, 0, 1.5, -0.5, 3.5, 2.5};

void test_lock_known()
{
    for (bool reversed : {false, true}) {
        const std::string order = reversed ? " (worst last)" : " (worst first)";
        std::vector<double> errors{3750, -3750, 200, 50};
        std::vector<double> hold = hold_errors;
        if (reversed)
            std::reverse(hold.begin(), hold.end());
        errors.insert(errors.end(), hold.begin(), hold.end());

        const Lock lock = measure_lock(lock_waves(errors, true), 16);
        expect(lock.cycles.size() == errors.size(), "b edges outside the a edges dropped" + order);
        for (std::size_t k = 0; k < errors.size(); ++k)
            near(lock.cycles[k].error_ps, errors[k], 0.01, "cycle " + std::to_string(k) + order);
        near(lock.error_ps, 9, 0.01, "lock error" + order);
        near(lock.drift_ps, 13, 0.01, "drift" + order);
        near(lock.cycles[4].time, 10 * ns + 5 * period + hold[0] * ps, 1e-15, "b edge time" + order);
    }
}

void test_lock_positive_worst()
{
    std::vector<double> errors{500};
    for (double e : hold_errors)
        errors.push_back(-e);
    const Lock lock = measure_lock(lock_waves(errors, false), 16);
    near(lock.error_ps, 9, 0.01, "lock error");
    near(lock.drift_ps, 13, 0.01, "drift");
    near(lock.cycles[1].error_ps, 9, 0.01, "b late gives a positive error");
}

void test_lock_one_sign()
{
    for (double sign : {1.0, -1.0}) {
        std::vector<double> errors{40};
        for (double e : {5.0, 6.0, 8.0, 7.0, 5.5, 6.5})
            errors.push_back(sign * e);
        const Lock lock = measure_lock(lock_waves(errors, false), 6);
        near(lock.error_ps, 8, 0.01, "lock error");
        near(lock.drift_ps, 3, 0.01, "drift");
    }
}

void test_lock_too_few_cycles()
{
    const LockWaves waves = lock_waves({1, 2, 3}, true);
    fails([&] { measure_lock(waves, 4); }, "3 paired cycles");
    fails([&] { measure_lock(waves, 0); }, "hold");
    near(measure_lock(waves, 3).error_ps, 3, 0.01, "three cycles are enough for a hold of 3");
}

// ripple

struct RippleWaves {
    Wave reference, sine;
};

// a sine of amplitudes[k] inside reference cycle k, flat outside
RippleWaves ripple_waves(const std::vector<double>& amplitudes)
{
    const double start = 1 * ns;
    std::vector<double> rises, falls;
    for (std::size_t k = 0; k <= amplitudes.size(); ++k) {
        rises.push_back(start + k * period);
        falls.push_back(rises.back() + period / 2);
    }
    const auto time = grid(rises.back() + period / 4);
    const auto sine = [&](double t) {
        const double phase = (t - start) / period;
        if (phase < 0 || phase >= amplitudes.size())
            return 0.9;
        return 0.9 + amplitudes[static_cast<std::size_t>(phase)] * std::sin(2 * pi * phase);
    };
    return {logic(time, rises, falls), sample(time, sine)};
}

double measure_ripple(const RippleWaves& waves, const std::vector<Term>& terms, double from, double to)
{
    const auto reference = edge_times(logic_edges(waves.reference.time, waves.reference.value, vdd), true);
    return ripple_pp_ps(waves.reference.time, terms, reference, from, to);
}

void test_ripple_sine()
{
    for (bool reversed : {false, true}) {
        std::vector<double> amplitudes{0.001, 0.002, 0.003, 0.004, 0.005};
        if (reversed)
            std::reverse(amplitudes.begin(), amplitudes.end());
        const RippleWaves waves = ripple_waves(amplitudes);
        near(measure_ripple(waves, {{waves.sine.value, 1000}}, 0, 1), 10, 0.01,
             reversed ? "worst first" : "worst last");
    }
}

void test_ripple_window()
{
    const RippleWaves waves = ripple_waves({0.05, 0.001, 0.004, 0.002, 0.05});
    const double start = 1 * ns;
    near(measure_ripple(waves, {{waves.sine.value, 1000}}, start + period - ps, start + 4 * period + ps),
         8, 0.01, "cycles 1 to 3");
    near(measure_ripple(waves, {{waves.sine.value, 1000}}, start + 0.5 * period, start + 4.5 * period),
         8, 0.01, "part cycles left out");
    fails([&] { measure_ripple(waves, {{waves.sine.value, 1000}}, start + 0.5 * period, start + 1.5 * period); },
          "no whole reference cycle");
}

void test_ripple_weights()
{
    const RippleWaves waves = ripple_waves({0, 0, 0, 0});
    const Wave ramp = sample(waves.reference.time, [](double t) { return 0.5 + 1e6 * t; });
    near(measure_ripple(waves, {{ramp.value, 400}}, 0, 1), 5, 0.001, "ramp of 12.5 mV a cycle");
    near(measure_ripple(waves, {{ramp.value, 400}, {ramp.value, 400}}, 0, 1), 10, 0.001, "sum");
    near(measure_ripple(waves, {{ramp.value, 400}, {ramp.value, -400}}, 0, 1), 0, 0.001, "difference");
    near(measure_ripple(waves, {{ramp.value, -400}}, 0, 1), 5, 0.001, "negative weight");
}

// power

void test_power_constant()
{
    const RippleWaves waves = ripple_waves({0, 0, 0});
    for (double current : {-2e-3, 2e-3}) {
        const Wave supply = sample(waves.reference.time, [=](double) { return current; });
        const auto reference = edge_times(logic_edges(waves.reference.time, waves.reference.value, vdd), true);
        near(power_mw(supply.time, supply.value, reference, vdd, 0, 1), 3.6, 1e-9, "2 mA at 1.8 V");
    }
}

void test_power_pulses()
{
    // 1 mA and a 4 mA, 200 ps triangle each cycle: 1.032 mA mean, and 50 mA before cycle 1
    const RippleWaves waves = ripple_waves({0, 0, 0, 0, 0});
    const double start = 1 * ns;
    const auto current = [&](double t) {
        if (t < start + period - 1 * ns)
            return -50e-3;
        const double offset = std::fmod(t - start, period) - 3 * ns;
        const double pulse = std::fabs(offset) < 100 * ps ? 4e-3 * (1 - std::fabs(offset) / (100 * ps)) : 0;
        return -1e-3 - pulse;
    };
    const Wave supply = sample(waves.reference.time, current);
    const auto reference = edge_times(logic_edges(waves.reference.time, waves.reference.value, vdd), true);
    const double want = 1.8 * 1.032;
    near(power_mw(supply.time, supply.value, reference, vdd, start + period - ps, 1), want, 1e-4, "from cycle 1");
    near(power_mw(supply.time, supply.value, reference, vdd, start + 0.6 * period, start + 4.5 * period), want,
         1e-4, "part cycles left out");
    near(power_mw(supply.time, supply.value, reference, vdd, 0, 1), 1.8 * (576 + 4 * 12.9) / 62.5, 1e-3,
         "whole file");
    fails([&] { power_mw(supply.time, supply.value, reference, vdd, start + 0.2 * period, start + 1.1 * period); },
          "no whole reference cycle");
}

// phases

const std::vector<std::string> phase_names{"ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "ph8", "ph9", "ph10"};

// twenty gaps a cycle, in ps: nine rising, launch, nine falling, seam
std::vector<double> gaps(std::vector<std::pair<int, double>> changes)
{
    std::vector<double> cycle(20, 600);
    for (const auto& [index, gap] : changes)
        cycle[index] = gap;
    return cycle;
}

const std::vector<double> cycle_a = gaps({{3, 610}, {14, 586}, {9, 720}, {19, 640}});
const std::vector<double> cycle_b = gaps({{9, 750}, {19, 540}});
const std::vector<double> cycle_c = gaps({{5, 625}});

std::vector<Wave> phase_waves(const std::vector<std::vector<double>>& cycles,
                              std::vector<std::vector<double>>* rises_out = nullptr)
{
    std::vector<std::vector<double>> rises(10), falls(10);
    double t = 2 * ns;
    for (const auto& cycle : cycles)
        for (int i = 0; i < 20; ++i) {
            (i < 10 ? rises[i] : falls[i - 10]).push_back(t);
            t += cycle[i] * ps;
        }
    rises[0].push_back(t);
    if (rises_out)
        *rises_out = rises;

    const auto time = grid(t + 1 * ns);
    std::vector<Wave> waves;
    for (int j = 0; j < 10; ++j)
        waves.push_back(logic(time, rises[j], falls[j]));
    return waves;
}

std::vector<std::vector<Edge>> phase_edges(const std::vector<std::vector<double>>& cycles,
                                           std::vector<std::vector<double>>* rises_out = nullptr)
{
    std::vector<std::vector<Edge>> edges;
    for (const Wave& wave : phase_waves(cycles, rises_out))
        edges.push_back(logic_edges(wave.time, wave.value, vdd));
    return edges;
}

void test_phases_known()
{
    std::vector<std::vector<double>> cycles{cycle_a, cycle_b, cycle_c};
    std::sort(cycles.begin(), cycles.end());
    do {
        const Phases result = phase_spacing(phase_edges(cycles), phase_names, 0, 1);
        expect(result.cycles == 3, "three cycles");
        near(result.stage_gap_ps, 600.388889, 0.01, "stage gap");
        near(result.seam_error_ps, 60, 0.01, "seam");
        near(result.launch_gap_ps, 150, 0.01, "launch");
        near(result.spacing_error_ps, 23.611111, 0.01, "spacing");
    } while (std::next_permutation(cycles.begin(), cycles.end()));

    const Phases single = phase_spacing(phase_edges({cycle_a}), phase_names, 0, 1);
    near(single.stage_gap_ps, 599.777778, 0.01, "stage gap of cycle a");
    near(single.seam_error_ps, 40.222222, 0.01, "seam of cycle a");
    near(single.launch_gap_ps, 120.222222, 0.01, "launch of cycle a");
    near(single.spacing_error_ps, 13.777778, 0.01, "spacing of cycle a");
}

void test_phases_paired()
{
    // complement outputs that rise at the phase's falling edges and fall 400 ps late and slow:
    // the paired phase is the known one, the complement's own falling edges would move the seam
    std::vector<std::vector<double>> rises;
    const auto edges = phase_edges({cycle_a}, &rises);
    std::vector<std::vector<Edge>> paired;
    for (const auto& phase : edges) {
        std::vector<Edge> truth, complement;
        for (const Edge& edge : phase) {
            truth.push_back({edge.rising ? edge.time : edge.time + 400 * ps, edge.rising});
            complement.push_back({edge.rising ? edge.time + 400 * ps : edge.time, !edge.rising});
        }
        std::sort(complement.begin(), complement.end(),
                  [](const Edge& a, const Edge& b) { return a.time < b.time; });
        paired.push_back(paired_edges(truth, complement));
    }
    const Phases result = phase_spacing(paired, phase_names, 0, 1);
    near(result.seam_error_ps, 40.222222, 0.01, "seam of cycle a from the paired edges");
    near(result.launch_gap_ps, 120.222222, 0.01, "launch of cycle a from the paired edges");

    std::vector<std::vector<Edge>> late;
    for (const auto& phase : edges) {
        std::vector<Edge> truth;
        for (const Edge& edge : phase)
            truth.push_back({edge.rising ? edge.time : edge.time + 400 * ps, edge.rising});
        late.push_back(truth);
    }
    expect(std::fabs(phase_spacing(late, phase_names, 0, 1).seam_error_ps - 40.222222) > 100,
           "late falling edges of the true output move the seam");
}

void test_spacing_interpolated()
{
    // gaps that move linearly with the loop delay: the mix at the target is the gaps there
    std::vector<double> at_a, at_b, at_target;
    for (int j = 0; j < 20; ++j) {
        const double spread = (j % 5) - 2;
        at_a.push_back(600 + 10 * spread);
        at_b.push_back(640 + 12 * spread);
        at_target.push_back(610 + 10.5 * spread);
    }
    const Spacing mixed = interpolated_spacing(at_a, 12000, at_b, 12800, 12200);
    near(mixed.weight, 0.25, 1e-9, "weight of run b");
    near(mixed.stage_gap_ps, 610, 1e-9, "mean gap at the target");
    near(mixed.spacing_error_ps, 21, 1e-9, "spacing at the target");
    const Spacing beyond = interpolated_spacing(at_a, 12000, at_b, 12400, 12600);
    near(beyond.weight, 1.5, 1e-9, "a target past run b extrapolates");
    near(beyond.spacing_error_ps, 26, 1e-9, "spacing past run b");
    fails([&] { interpolated_spacing(at_a, 12000, at_b, 12000, 12200); }, "delays must differ");
    fails([&] { interpolated_spacing(at_a, 12000, {600, 610}, 12800, 12200); }, "same number of gaps");

    // the gaps of a line cycle are the rising and falling gaps of each stage in line order
    const std::vector<double> cycle{0, 1e-9, 3e-9, 5e-9, 7e-9, 10e-9, 12e-9};
    const auto gaps = cycle_gaps_ps(cycle);
    expect(gaps.size() == 4, "four gaps of three phases");
    near(gaps[0], 1000, 1e-6, "first rising gap");
    near(gaps[1], 2000, 1e-6, "first falling gap");
    near(gaps[2], 2000, 1e-6, "second rising gap");
    near(gaps[3], 3000, 1e-6, "second falling gap");
    fails([&] { cycle_gaps_ps({0, 1e-9, 2e-9, 3e-9}); }, "a line cycle needs");
}

void test_launch_stage_gap()
{
    // cycle a's first launch: the mean of its 18 phase-to-phase gaps, from either phase order
    const auto edges = phase_edges({cycle_a});
    near(launch_stage_gap_ps(edges, phase_names, 0), 599.777778, 0.01, "launch gap of cycle a");
    auto swapped = edges;
    std::swap(swapped[3], swapped[4]);
    fails([&] { launch_stage_gap_ps(swapped, phase_names, 0); }, "edge order wrong");
    fails([&] { launch_stage_gap_ps(edges, phase_names, 1); }, "no rising edge");
    std::vector<std::vector<Edge>> rising_only;
    for (const auto& phase : edges)
        rising_only.push_back({phase.front()});
    fails([&] { launch_stage_gap_ps(rising_only, phase_names, 0); }, "no falling edge");
}

void test_phases_window()
{
    const auto wild = gaps({{19, 2600}, {9, 100}, {2, 900}});
    std::vector<std::vector<double>> rises;
    const auto edges = phase_edges({wild, cycle_a, cycle_c, wild}, &rises);
    const Phases result = phase_spacing(edges, phase_names, rises[0][1] - ps, rises[0][3] + ps);
    expect(result.cycles == 2, "two cycles in the window");
    near(result.seam_error_ps, 40.222222, 0.01, "seam");
    near(result.launch_gap_ps, 120.222222, 0.01, "launch");
    near(result.spacing_error_ps, 23.611111, 0.01, "spacing");
    fails([&] { phase_spacing(edges, phase_names, rises[0][1] + ps, rises[0][2] + ps); }, "no whole cycle");
}

void test_phases_bad_order()
{
    auto edges = phase_edges({cycle_a, cycle_b});
    std::swap(edges[2], edges[3]);
    fails([&] { phase_spacing(edges, phase_names, 0, 1); }, "edge order wrong");

    edges = phase_edges({cycle_a, cycle_b});
    edges[4].erase(edges[4].begin() + 2, edges[4].begin() + 4);
    fails([&] { phase_spacing(edges, phase_names, 0, 1); }, "ph5 has 0 rising edges");

    edges = phase_edges({cycle_a, cycle_b});
    std::swap(edges[1], edges[9]);
    fails([&] { phase_spacing(edges, phase_names, 0, 1); }, "edge order wrong");

    // waves that overlap, as at a 40 MHz reference: the first phase falls 300 ps before the last
    // rises, and the stage gaps and the spacing read as without the overlap
    const std::vector<double> overlap = gaps({{3, 610}, {9, -300}, {19, 1660}});
    const Phases result = phase_spacing(phase_edges({overlap}), phase_names, 0, 1);
    near(result.spacing_error_ps, 10 - 10.0 / 18, 0.01, "spacing of overlapping waves");
    near(result.launch_gap_ps, 300 + 600 + 10.0 / 18, 0.01, "launch gap of overlapping waves");
}

// delay modulation

// gaps of the held line: a launch gap of 680 ps, every other gap 600 ps
const std::vector<double> held_cycle = gaps({{9, 680}});

// the held line with a shift added to gaps first to last
std::vector<double> shifted(double shift, int first, int last, std::vector<double> cycle = held_cycle)
{
    for (int i = first; i <= last; ++i)
        cycle[i] += shift;
    return cycle;
}

Modulation measure_modulation(const std::vector<std::vector<double>>& locked,
                              const std::vector<std::vector<double>>& held)
{
    return delay_modulation(line_cycles(phase_edges(locked), phase_names, 0, 1),
                            line_cycles(phase_edges(held), phase_names, 0, 1));
}

// rising half 2 ps a gap slow and falling half 2 ps fast, so ph10 rising sits 18 ps late;
// the same at 1 ps; and 3 ps fast over three gaps, then 3 ps slow, so ph4 rising sits 9 ps early
const std::vector<double> kick_large = shifted(-2, 10, 18, shifted(2, 0, 8));
const std::vector<double> kick_small = shifted(-1, 10, 18, shifted(1, 0, 8));
const std::vector<double> kick_early = shifted(3, 3, 5, shifted(-3, 0, 2));

void test_modulation_known()
{
    std::vector<std::vector<double>> cycles{kick_large, kick_small, kick_early};
    std::sort(cycles.begin(), cycles.end());
    do {
        const Modulation result = measure_modulation(cycles, {held_cycle, held_cycle});
        expect(result.cycles == 3, "three cycles");
        near(result.pp_ps, 27, 0.01, "18 ps late and 9 ps early");
        near(result.offset_ps, 0, 0.01, "no offset");
    } while (std::next_permutation(cycles.begin(), cycles.end()));

    near(measure_modulation({kick_small}, {held_cycle}).pp_ps, 9, 0.01, "1 ps a gap");
    near(measure_modulation({kick_early, kick_small}, {held_cycle}).pp_ps, 18, 0.01, "9 ps each way");
}

void test_modulation_offset()
{
    // every gap 0.5 ps longer is an offset, not a modulation, in either order of the runs
    const auto slow = shifted(0.5, 0, 18, kick_large);
    const Modulation result = measure_modulation({slow, slow}, {held_cycle});
    near(result.pp_ps, 18, 0.01, "pattern on a slow line");
    near(result.offset_ps, 0.5, 0.001, "locked line slower");
    const Modulation swapped = measure_modulation({held_cycle}, {shifted(0.5, 0, 18)});
    near(swapped.pp_ps, 0, 0.01, "uniform shift alone");
    near(swapped.offset_ps, -0.5, 0.001, "locked line faster");

    // a loop still settling moves whole cycles, which is no modulation either
    const Modulation settling = measure_modulation({shifted(0.3, 0, 18, kick_small), shifted(-0.1, 0, 18)},
                                                   {held_cycle});
    near(settling.pp_ps, 9, 0.01, "settling cycles");
    near(settling.offset_ps, 0.1, 0.001, "mean of the two cycles' shifts");
}

void test_modulation_floor()
{
    const Modulation same = measure_modulation({held_cycle, held_cycle, held_cycle}, {held_cycle});
    near(same.pp_ps, 0, 1e-3, "identical runs");
    expect(same.cycles == 3, "three cycles");
    near(measure_modulation({held_cycle}, {kick_large, kick_small}).pp_ps, 13.5, 0.01,
         "held cycles averaged");
}

void test_modulation_bad_input()
{
    const auto locked = line_cycles(phase_edges({kick_large}), phase_names, 0, 1);
    fails([&] { delay_modulation(locked, {}); }, "both runs need");
    fails([&] { delay_modulation({}, locked); }, "both runs need");
    std::vector<std::vector<double>> short_cycle{std::vector<double>(locked[0].begin(), locked[0].begin() + 11)};
    fails([&] { delay_modulation(locked, short_cycle); }, "same edges");
    fails([&] { delay_modulation({{1e-9, 2e-9}}, {{1e-9, 2e-9}}); }, "at least two gaps");
}

// trim

// places of the eleven edges of one wave from its leading edge, ps: a uniform gap with one edge late
std::vector<double> wave_places(double gap, int late_stage = 0, double late_ps = 0)
{
    std::vector<double> places;
    for (int j = 0; j <= 10; ++j)
        places.push_back(gap * j + (j == late_stage ? late_ps : 0));
    return places;
}

// one cycle as line_cycles gives it, s: the rising wave from 2 ns, the falling wave launch_ps later
// and the closing edge at 16 ns
std::vector<double> line_cycle(const std::vector<double>& rising_ps, const std::vector<double>& falling_ps,
                               double launch_ps)
{
    std::vector<double> cycle;
    for (double place : rising_ps)
        cycle.push_back(2 * ns + place * ps);
    for (double place : falling_ps)
        cycle.push_back(2 * ns + (launch_ps + place) * ps);
    cycle.push_back(16 * ns);
    return cycle;
}

// at a quarter of the way from run a to run b the rising wave has 600 ps gaps with phase 4 20 ps
// late and the falling wave 603 ps gaps; the common slope of 601.5 ps puts phase 10 rising 15 ps
// early, phase 4 rising 14 ps late and phase 10 falling 15 ps late
const std::vector<double> trim_run_a = line_cycle(wave_places(590, 4, 16), wave_places(592), 6500);
const std::vector<double> trim_run_b = line_cycle(wave_places(630, 4, 32), wave_places(636), 6900);
const std::vector<int> trim_known_codes{32, 33, 33, 29, 34, 34, 34, 35, 35, 35,
                                        32, 31, 31, 31, 30, 30, 30, 29, 29, 29};

void test_trim_known()
{
    const Trim trim = trim_codes(trim_run_a, 12000, trim_run_b, 12800, 12200, {32, 63, 4.5});
    near(trim.untrimmed.weight, 0.25, 1e-9, "weight of run b");
    near(trim.untrimmed.stage_gap_ps, 601.5, 1e-6, "mean gap at the target");
    near(trim.untrimmed.spacing_error_ps, 21.5, 1e-6, "untrimmed spacing, the late phase's falling gap");
    near(trim.slope_ps, 601.5, 1e-6, "common slope");
    near(trim.largest_move_ps, 15, 1e-6, "largest move");
    expect(trim.codes == trim_known_codes, "codes of the rising and then the falling phases");
    expect(trim.code_low == 29 && trim.code_high == 35, "code range");
    expect(trim.largest_offset == 3 && trim.clipped == 0, "three steps at most, none clipped");
    near(trim.residual_ps, 3, 1e-6, "rounding residual");

    // the same gaps as spacing gives from the same cycles
    const Spacing spacing = interpolated_spacing(cycle_gaps_ps(trim_run_a), 12000, cycle_gaps_ps(trim_run_b),
                                                 12800, 12200);
    near(trim.untrimmed.spacing_error_ps, spacing.spacing_error_ps, 1e-9, "spacing as the spacing command");

    // swapping the runs moves the weight, not the mix
    const Trim swapped = trim_codes(trim_run_b, 12800, trim_run_a, 12000, 12200, {32, 63, 4.5});
    near(swapped.untrimmed.weight, 0.75, 1e-9, "weight with the runs swapped");
    expect(swapped.codes == trim_known_codes, "codes with the runs swapped");

    // at run a itself phase 4 is 16 ps late and the waves' gaps are 590 and 592 ps: phase 4 rising
    // and phase 10 rising now bind, at 590 + 8/7 ps
    const Trim at_a = trim_codes(trim_run_a, 12000, trim_run_b, 12800, 12000, {32, 63, 4.5});
    near(at_a.untrimmed.weight, 0, 1e-9, "weight at run a");
    near(at_a.slope_ps, 590 + 8.0 / 7, 1e-6, "slope at run a");
    near(at_a.largest_move_ps, 80.0 / 7, 1e-6, "largest move at run a");
}

void test_trim_clamped()
{
    // the same offsets on a scale of 0 to 4 around 2: seven codes clip, four at 0 and three at 4
    const Trim narrow = trim_codes(trim_run_a, 12000, trim_run_b, 12800, 12200, {2, 4, 4.5});
    const std::vector<int> codes{2, 3, 3, 0, 4, 4, 4, 4, 4, 4, 2, 1, 1, 1, 0, 0, 0, 0, 0, 0};
    expect(narrow.codes == codes, "clamped codes");
    expect(narrow.clipped == 7, "seven codes clipped, got " + std::to_string(narrow.clipped));
    expect(narrow.code_low == 0 && narrow.code_high == 4, "clamped range");
    expect(narrow.largest_offset == 3, "offset before the clamp");
    near(narrow.slope_ps, 601.5, 1e-6, "the clamp leaves the slope");
    near(narrow.residual_ps, 5, 1e-6, "residual of the clamped codes");

    // rising phase 6 200 ps late and falling phase 3 250 ps early: slope 594.44 ps, and the two
    // moves of 233.3 ps, 52 steps each, clip at both ends of the scale
    const auto late = line_cycle(wave_places(600, 6, 200), wave_places(600, 3, -250), 6500);
    const Trim wide = trim_codes(late, 12000, late, 12400, 12200, {32, 63, 4.5});
    near(wide.slope_ps, 600 - 50.0 / 9, 1e-6, "slope between the late and the early phase");
    near(wide.largest_move_ps, 700.0 / 3, 1e-6, "largest move");
    expect(wide.codes[5] == 0 && wide.codes[12] == 63, "late phase at 0, early phase at 63");
    expect(wide.codes[0] == 31 && wide.codes[9] == 20 && wide.codes[19] == 20, "the other phases move back");
    expect(wide.clipped == 2 && wide.code_low == 0 && wide.code_high == 63, "two codes clipped");
    expect(wide.largest_offset == 52, "52 steps before the clamp");
}

void test_trim_slope()
{
    const Slope uniform = common_slope(wave_places(600), wave_places(610));
    near(uniform.slope_ps, 605, 1e-9, "halfway between two uniform waves");
    near(uniform.largest_move_ps, 50, 1e-9, "phase 10 moves 50 ps either way");

    // scattered waves: no slope on a 1 fs grid around the answer does better
    unsigned seed = 12345;
    const auto scatter = [&] {
        seed = seed * 1103515245 + 12345;
        return static_cast<double>((seed >> 8) % 4001) / 100 - 20;
    };
    for (int sample = 0; sample < 10; ++sample) {
        std::vector<double> rising{0}, falling{0};
        for (int j = 1; j <= 10; ++j) {
            rising.push_back(600 * j + scatter());
            falling.push_back(597 * j + scatter());
        }
        const Slope best = common_slope(rising, falling);
        double largest = 0;
        for (int j = 1; j <= 10; ++j)
            largest = std::max({largest, std::fabs(j * best.slope_ps - rising[j]),
                                std::fabs(j * best.slope_ps - falling[j])});
        near(best.largest_move_ps, largest, 1e-9, "largest move of the slope, sample " + std::to_string(sample));
        for (double slope = best.slope_ps - 5; slope < best.slope_ps + 5; slope += 0.001) {
            double move = 0;
            for (int j = 1; j <= 10; ++j)
                move = std::max({move, std::fabs(j * slope - rising[j]), std::fabs(j * slope - falling[j])});
            expect(move >= best.largest_move_ps - 1e-9, "a better slope in sample " + std::to_string(sample));
        }
    }
    fails([] { common_slope({0}, {0}); }, "at least two");
    fails([] { common_slope({0, 600, 1200}, {0, 600}); }, "same number of edges");
}

void test_trim_bad_input()
{
    const TrimScale scale{32, 63, 4.5};
    const auto eleven = line_cycle(wave_places(600), wave_places(600), 6500);
    const auto two = line_cycle({0, 600}, {0, 600}, 1300);
    fails([&] { trim_codes(eleven, 12000, two, 12800, 12200, scale); }, "same edges");
    fails([&] { trim_codes(two, 12000, two, 12800, 12200, scale); }, "at least three phases");
    fails([&] { trim_codes(eleven, 12000, eleven, 12800, 12200, {32, 63, 0}); }, "step must be positive");
    fails([&] { trim_codes(eleven, 12000, eleven, 12800, 12200, {32, 63, -4.5}); }, "step must be positive");
    fails([&] { trim_codes(eleven, 12000, eleven, 12800, 12200, {70, 63, 4.5}); }, "mid-code");
    fails([&] { trim_codes(eleven, 12000, eleven, 12000, 12200, scale); }, "delays must differ");
    fails([&] { trim_codes(trim_run_a, 12000, trim_run_b, 12800, 12200, {32, 63, 4.5e-12}); },
          "step must be in ps");

    const auto rising_swapped = line_cycle(wave_places(600, 5, -700), wave_places(600), 6500);
    fails([&] { trim_codes(rising_swapped, 12000, eleven, 12800, 12200, scale); },
          "edge order wrong in run a: rising edge 5");
    const auto falling_swapped = line_cycle(wave_places(600), wave_places(600, 1, -600), 6500);
    fails([&] { trim_codes(eleven, 12000, falling_swapped, 12800, 12200, scale); },
          "edge order wrong in run b: falling edge 1");
}

void test_fout()
{
    near(fout_mhz(600, 500), 800, 1e-9, "800 MHz");
    near(fout_mhz(1200, 1000), 400, 1e-9, "400 MHz");
}

void test_loop_delay()
{
    const std::vector<double> a{1 * ns, 41 * ns}, b{13.5 * ns, 53.5 * ns};
    near(loop_delay_ps(a, b, 0), 12500, 1e-6, "first launch");
    near(loop_delay_ps(a, b, 30 * ns), 12500, 1e-6, "second launch");
    // b before a in a window means the b of an earlier launch, which is skipped
    near(loop_delay_ps({5 * ns}, {4 * ns, 17 * ns}, 0), 12000, 1e-6, "earlier b skipped");
    fails([&] { loop_delay_ps(a, b, 50 * ns); }, "no rising a");
    fails([&] { loop_delay_ps(a, {13.5 * ns}, 30 * ns); }, "no rising b");
}

void test_mean_value()
{
    // a ramp from 0 to 1.8 V over 10 ns: 0.9 V over the whole run, 0.45 V over its first half
    const auto time = grid(10 * ns);
    const Wave ramp = sample(time, [](double t) { return vdd * t / (10 * ns); });
    const double end = time.back();
    near(mean_value(ramp.time, ramp.value, 0, end), vdd * end / (20 * ns), 1e-9, "whole ramp");
    near(mean_value(ramp.time, ramp.value, 0, 5 * ns), 0.45, 1e-9, "first half");
    near(mean_value(ramp.time, ramp.value, 5 * ns, 10 * ns), 1.35, 1e-9, "second half");
    fails([&] { mean_value(ramp.time, ramp.value, 5 * ns, 2 * ns); }, "not inside the run");
    fails([&] { mean_value(ramp.time, ramp.value, 0, 2 * end); }, "not inside the run");
}

void test_band_range()
{
    // loop delays 10 to 15 ns, 14 to 21 ns and 18 to 27 ns: 1000 to 666.7 MHz,
    // 714.3 to 476.2 MHz and 555.6 to 370.4 MHz
    const std::vector<BandSpan> bands{{10000, 15000}, {14000, 21000}, {18000, 27000}};
    const Range range = band_range(bands);
    near(range.fout_max_mhz, 1000, 1e-6, "fastest band's fast end");
    near(range.fout_min_mhz, 1e7 / 27000, 1e-6, "slowest band's slow end");
    const double first = 100 * (1e7 / 14000 - 1e7 / 15000) / (1e7 / 14000 - 1e7 / 21000);
    const double second = 100 * (1e7 / 18000 - 1e7 / 21000) / (1e7 / 18000 - 1e7 / 27000);
    near(range.overlap_min_pct, std::min(first, second), 1e-6, "least overlap, worst pair last");

    const std::vector<BandSpan> reversed_worst{{10000, 15000}, {11000, 16500}, {18000, 27000}};
    const double gap = 100 * (1e7 / 18000 - 1e7 / 16500) / (1e7 / 18000 - 1e7 / 27000);
    near(band_range(reversed_worst).overlap_min_pct, gap, 1e-6, "a gap is negative, worst pair last");
    const std::vector<BandSpan> worst_first{{10000, 15000}, {16000, 24000}, {17000, 25500}};
    const double gap_first = 100 * (1e7 / 16000 - 1e7 / 15000) / (1e7 / 16000 - 1e7 / 24000);
    near(band_range(worst_first).overlap_min_pct, gap_first, 1e-6, "worst pair first");
    expect(gap < 0 && gap_first < 0, "gaps are negative overlaps");

    fails([&] { band_range({{10000, 15000}}); }, "at least two bands");
    fails([&] { band_range({{10000, 15000}, {21000, 14000}}); }, "slow end must be longer");
}

void test_read_bands()
{
    std::istringstream plain("# band fast_ps slow_ps\n0 10000 15000\n1 14000 21000\n");
    const auto bands = read_bands(plain, "plain");
    expect(bands.size() == 2, "two bands read");
    near(bands[1].slow_ps, 21000, 1e-9, "second band's slow end");
    std::istringstream skipped("0 10000 15000\n2 14000 21000\n");
    fails([&] { read_bands(skipped, "skipped"); }, "in order");
    std::istringstream short_line("0 10000\n");
    fails([&] { read_bands(short_line, "short"); }, "want band");
    std::istringstream garbled("0 10000 fast\n");
    fails([&] { read_bands(garbled, "garbled"); }, "not a number");
}

// the program itself

std::string program;

int run(const std::string& arguments, std::string& output)
{
    const std::string log = folder + "/run.log";
    std::filesystem::remove(log);
    const int status = std::system((program + " " + arguments + " > " + log + " 2>&1").c_str());
    std::ifstream in(log);
    output.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_program_figures()
{
    const LockWaves waves = lock_waves({300, 1, -6, 2, 3}, false);
    const std::string file = write_file("lock.txt", wrdata({"v(a)", "v(b)"}, {&waves.a, &waves.b}));
    std::string output;

    expect(run("lock " + file + " --a 'v(a)' --b 'v(b)' --vdd 1.8 --hold 4 --out " + folder + "/cycles.txt", output) == 0,
           "lock runs: " + output);
    expect(output == "lock_error_ps = 6.000\nlock_drift_ps = 9.000\n", "lock figures: " + output);
    std::ifstream cycles(folder + "/cycles.txt");
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(cycles, line))
        lines.push_back(line);
    expect(lines.size() == 6 && lines[1] == "0 22.800000 300.000", "cycle file: " + (lines.size() > 1 ? lines[1] : ""));

    // the window ends after the fourth b edge: errors 300, 1, -6, 2, of which the last three hold
    const double fourth_ns = std::stod(lines[4].substr(lines[4].find(' ') + 1));
    expect(run("lock " + file + " --a 'v(a)' --b 'v(b)' --vdd 1.8 --hold 3 --to " +
               std::to_string(fourth_ns + 1) + "n", output) == 0, "lock with --to runs: " + output);
    expect(output == "lock_error_ps = 6.000\nlock_drift_ps = 8.000\n", "lock figures up to --to: " + output);

    expect(run("edges " + file + " 'v(b)' --vdd 1.8 --fall", output) == 0, "edges runs");
    expect(std::count(output.begin(), output.end(), '\n') == 5, "five falling edges: " + output);
    expect(output.rfind("2.5925000000e-08\n", 0) == 0, "first falling edge: " + output);

    const auto columns = [](const std::vector<Wave>& waves) {
        std::vector<const Wave*> pointers;
        for (const Wave& wave : waves)
            pointers.push_back(&wave);
        return pointers;
    };
    const auto locked_waves = phase_waves({kick_small, kick_large});
    const auto held_waves = phase_waves({held_cycle, held_cycle, held_cycle});
    const std::string locked = write_file("locked.txt", wrdata(phase_names, columns(locked_waves)));
    const std::string held = write_file("held.txt", wrdata(phase_names, columns(held_waves)));
    const std::string ph = "--ph ph1,ph2,ph3,ph4,ph5,ph6,ph7,ph8,ph9,ph10";
    expect(run("modulation " + locked + " " + held + " --vdd 1.8 " + ph, output) == 0,
           "modulation runs: " + output);
    expect(output == "ripple_pp_ps = 18.000\nripple_offset_ps = 0.000\nripple_cycles = 2\n",
           "modulation figures: " + output);
    expect(run("modulation " + locked + " " + held + " --vdd 1.8 " + ph + " --to 15n", output) == 0,
           "modulation over the first cycle runs: " + output);
    expect(output.rfind("ripple_pp_ps = 9.000\n", 0) == 0, "first cycle alone: " + output);

    expect(run("fout --r 500 --d 600 --d 1200", output) == 0, "fout runs");
    expect(output == "fout_min_mhz = 408.163\nfout_max_mhz = 800.000\n", "fout figures: " + output);
}

// true outputs c0..c10 and complements d0..d10 of one line cycle, with the complements rising
// once before the cycle so that every one of them starts high
std::string trim_file(const std::string& name, const std::vector<double>& cycle)
{
    const std::size_t count = cycle.size() / 2;
    const auto time = grid(cycle.back() + 1 * ns);
    std::vector<Wave> waves;
    std::vector<std::string> names;
    for (std::size_t j = 0; j < count; ++j) {
        std::vector<double> rises{cycle[j]};
        if (j == 0)
            rises.push_back(cycle.back());
        waves.push_back(logic(time, rises, {cycle[count + j]}));
        names.push_back("c" + std::to_string(j));
    }
    for (std::size_t j = 0; j < count; ++j) {
        waves.push_back(logic(time, {0.5 * ns, cycle[count + j]}, {cycle[j]}));
        names.push_back("d" + std::to_string(j));
    }
    std::vector<const Wave*> columns;
    for (const Wave& wave : waves)
        columns.push_back(&wave);
    return write_file(name, wrdata(names, columns));
}

const std::string trim_columns = "--ph c0,c1,c2,c3,c4,c5,c6,c7,c8,c9,c10 --phb d0,d1,d2,d3,d4,d5,d6,d7,d8,d9,d10";

void test_program_trim()
{
    const std::string run_a = trim_file("trim_a.txt", trim_run_a);
    const std::string run_b = trim_file("trim_b.txt", trim_run_b);
    const std::string runs = run_a + " " + run_b + " --delay-a 12000 --delay-b 12800 --target 12200 --vdd 1.8 ";
    std::string output;
    expect(run("trim " + runs + trim_columns + " --from 1.5n --step 4.5 --mid 32 --top 63", output) == 0,
           "trim runs: " + output);
    expect(output == "spacing_error_ps = 21.500\nstage_gap_ps = 601.500\nweight_b = 0.250\n"
                     "slope_ps = 601.500\nlargest_move_ps = 15.000\nresidual_ps = 3.000\n"
                     "codes = 32,33,33,29,34,34,34,35,35,35,32,31,31,31,30,30,30,29,29,29\n"
                     "code_low = 29\ncode_high = 35\nlargest_offset = 3\nclipped = 0\n",
           "trim figures: " + output);

    expect(run("spacing " + runs + trim_columns + " --from 1.5n", output) == 0, "spacing runs: " + output);
    expect(output.rfind("spacing_error_ps = 21.500\n", 0) == 0, "spacing of the same runs: " + output);

    const std::string scale = " --from 1.5n --step 4.5 --mid 32 --top 63";
    const std::vector<std::pair<std::string, std::string>> cases{
        {runs + "--ph c0,c1 --phb d0,d1" + scale, "at least two phases"},
        {runs + "--ph c0,c1,c2,c3,c4,c5,c6,c7,c8,c9,c10" + scale, "missing --phb"},
        {runs + "--ph c0,c1,c2,c3,c4,c5,c6,c7,c8,c9,c10 --phb d0,d1,d2" + scale, "as many columns"},
        {runs + trim_columns + " --from 1.5n --step 0 --mid 32 --top 63", "step must be positive"},
        {runs + trim_columns + " --from 1.5n --step 4.5 --mid 31.5 --top 63", "--mid must be a whole code"},
        {runs + trim_columns + " --from 1.5n --step 4.5 --mid 32", "missing --top"},
        {runs + trim_columns + " --step 4.5 --mid 32 --top 63", "missing --from"},
        {run_a + " " + run_b + " --delay-a 12000 --delay-b 12000 --target 12200 --vdd 1.8 " + trim_columns + scale,
         "delays must differ"},
        {runs + "--ph c0,c1,c2,c4,c3,c5,c6,c7,c8,c9,c10 --phb d0,d1,d2,d4,d3,d5,d6,d7,d8,d9,d10" + scale,
         "edge order wrong"},
        {runs + trim_columns + " --from 15n" + " --step 4.5 --mid 32 --top 63", "no whole cycle"},
    };
    for (const auto& [arguments, fragment] : cases) {
        expect(run("trim " + arguments, output) == 1, "'trim " + arguments + "' exits 1");
        expect(output.find(fragment) != std::string::npos, "'trim " + arguments + "' says: " + output);
    }
}

void test_program_failures()
{
    const LockWaves waves = lock_waves({1, 2, 3}, false);
    const std::string file = write_file("short_lock.txt", wrdata({"v(a)", "v(b)"}, {&waves.a, &waves.b}));
    const std::string garbled = write_file("garbled.txt", " time v(a)\n 0 0\n 1e-12 0..1\n");
    const std::vector<std::pair<std::string, std::string>> cases{
        {"lock " + folder + "/absent.txt --a 'v(a)' --b 'v(b)' --vdd 1.8", "cannot open"},
        {"lock " + file + " --a 'v(a)' --b 'v(c)' --vdd 1.8", "no column 'v(c)'"},
        {"lock " + file + " --a 'v(a)' --b 'v(b)' --vdd 1.8", "3 paired cycles"},
        {"lock " + file + " --a 'v(a)' --b 'v(b)'", "missing --vdd"},
        {"lock " + file + " --a 'v(a)' --b 'v(b)' --vdd 1.8 --gain 2", "unknown option"},
        {"edges " + garbled + " 'v(a)' --vdd 1.8", "not a number"},
        {"edges " + file + " 'v(a)' --vdd 1.8 --threshold 2.5", "no rising edge"},
        {"phases " + file + " --vdd 1.8 --ph 'v(a),v(b)' --from 20n --to 10n", "--from must be before --to"},
        {"ripple " + file + " --ref 'v(a)' --vdd 1.8 --wave 'v(b)'", "COLUMN:WEIGHT"},
        {"modulation " + file + " " + folder + "/absent.txt --vdd 1.8 --ph 'v(a),v(b)'", "cannot open"},
        {"modulation " + file + " " + garbled + " --vdd 1.8 --ph 'v(a),v(b)'", "not a number"},
        {"modulation " + file + " " + file + " --vdd 1.8 --ph 'v(a),v(c)'", "no column 'v(c)'"},
        {"modulation " + file + " --vdd 1.8 --ph 'v(a),v(b)'", "takes 2 positional"},
        {"modulation " + file + " " + file + " --vdd 1.8 --ph 'v(a),v(b)' --held-from 30n --held-to 20n",
         "--held-from must be before"},
        {"", "usage"},
    };
    for (const auto& [arguments, fragment] : cases) {
        std::string output;
        const int status = run(arguments, output);
        expect(status != 0, "'" + arguments + "' exits 0");
        expect(output.find(fragment) != std::string::npos, "'" + arguments + "' says: " + output);
    }
}

}

int main(int argc, char** argv)
{
    std::string name = (std::filesystem::temp_directory_path() / "yanvel-meas-XXXXXX").string();
    if (!mkdtemp(name.data())) {
        std::cerr << "cannot make a temporary folder\n";
        return 1;
    }
    folder = name;

    std::vector<std::pair<std::string, void (*)()>> cases{
        {"read_good", test_read_good},
        {"read_missing_file", test_read_missing_file},
        {"read_empty_file", test_read_empty_file},
        {"read_bad_header", test_read_bad_header},
        {"read_wrong_field_count", test_read_wrong_field_count},
        {"read_bad_number", test_read_bad_number},
        {"read_time_not_increasing", test_read_time_not_increasing},
        {"read_missing_column", test_read_missing_column},
        {"parse_number", test_parse_number},
        {"edges_square", test_edges_square},
        {"edges_threshold", test_edges_threshold},
        {"edges_glitch_and_runt", test_edges_glitch_and_runt},
        {"lock_known", test_lock_known},
        {"lock_positive_worst", test_lock_positive_worst},
        {"lock_one_sign", test_lock_one_sign},
        {"lock_too_few_cycles", test_lock_too_few_cycles},
        {"ripple_sine", test_ripple_sine},
        {"ripple_window", test_ripple_window},
        {"ripple_weights", test_ripple_weights},
        {"power_constant", test_power_constant},
        {"power_pulses", test_power_pulses},
        {"phases_known", test_phases_known},
        {"phases_window", test_phases_window},
        {"phases_paired", test_phases_paired},
        {"launch_stage_gap", test_launch_stage_gap},
        {"spacing_interpolated", test_spacing_interpolated},
        {"phases_bad_order", test_phases_bad_order},
        {"trim_known", test_trim_known},
        {"trim_clamped", test_trim_clamped},
        {"trim_slope", test_trim_slope},
        {"trim_bad_input", test_trim_bad_input},
        {"modulation_known", test_modulation_known},
        {"modulation_offset", test_modulation_offset},
        {"modulation_floor", test_modulation_floor},
        {"modulation_bad_input", test_modulation_bad_input},
        {"fout", test_fout},
        {"loop_delay", test_loop_delay},
        {"band_range", test_band_range},
        {"mean_value", test_mean_value},
        {"read_bands", test_read_bands},
    };
    // the program is checked only when its path is given
    if (argc > 1) {
        program = argv[1];
        cases.push_back({"program_figures", test_program_figures});
        cases.push_back({"program_failures", test_program_failures});
        cases.push_back({"program_trim", test_program_trim});
    }

    int passed = 0, failed = 0;
    for (const auto& [label, test] : cases) {
        try {
            test();
            std::cout << "pass " << label << "\n";
            ++passed;
        } catch (const Failure& failure) {
            std::cout << "FAIL " << label << ": " << failure.what << "\n";
            ++failed;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << label << ": unexpected error: " << error.what() << "\n";
            ++failed;
        }
    }
    std::filesystem::remove_all(folder);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
