#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double ps = 1e-12;
const std::string cases = "tests/cases/";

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

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Fit edited(const std::string& from, const std::string& to)
{
    std::string text = text_of(cases + "model_linear.fit");
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw Failure{"the linear fit has no '" + from + "'"};
    text.replace(at, from.size(), to);
    std::istringstream in(text);
    return parse_fit(in, "edited");
}

// tests

void first_order_decay()
{
    const Fit fit = read_fit(cases + "model_linear.fit");
    const LockPoint lock = lock_point(fit, 80e6, 2);
    near(lock.vctrl, 0.525, 1e-9, "lock point");
    near(lock.kd, 20e-9, 1e-15, "delay slope");
    near(lock.beta, 0.25, 1e-9, "beta");

    const auto errors = offset_response(fit, 80e6, 2, -100 * ps, 12);
    near(errors[0], -100 * ps, 1e-6 * ps, "error of the first cycle");
    for (std::size_t n = 1; n < errors.size(); ++n)
        near(errors[n] / errors[n - 1], 0.75, 1e-9, "decay of cycle " + std::to_string(n));
    expect(settle_cycles(fit, 80e6, 2) == 19, "100 ps falls under 0.5 ps in 19 cycles at beta 0.25");
}

// the stepped edge ends a period that is longer by the step, and the cycles after it see only
// the correction that the loop made
void phase_step()
{
    const Fit fit = read_fit(cases + "model_linear.fit");
    const auto errors = step_response(fit, 80e6, 2, 100 * ps, 8);
    near(errors[0], -100 * ps, 1e-3 * ps, "error of the stepped cycle");
    near(errors[1], 25 * ps, 0.05 * ps, "error of the cycle after the step");
    for (std::size_t n = 2; n < errors.size(); ++n)
        near(errors[n] / errors[n - 1], 0.75, 1e-3, "decay of cycle " + std::to_string(n));
}

void bandwidth()
{
    near(bandwidth_ratio(0.268), 0.050, 0.0005, "bandwidth at beta 0.268");
    near(bandwidth_ratio(0.31), 0.060, 0.0005, "bandwidth at beta 0.31");
    fails([] { bandwidth_ratio(-0.1); }, "outside");
}

void loop_spread_of_linear_fit()
{
    const Spread spread = loop_spread(read_fit(cases + "model_linear.fit"));
    near(spread.beta_min, 0.25, 1e-9, "beta_min");
    near(spread.beta_max, 0.25, 1e-9, "beta_max");
    near(spread.bw_ratio_max, bandwidth_ratio(0.25), 1e-12, "bw_ratio_max");
}

void share_keeps_charge()
{
    const Fit fit = read_fit(cases + "model_linear.fit");
    Loop loop(fit);
    loop.controls.launch_rst = true;
    loop.controls.pump_en = false;
    loop.start(0.5);
    loop.vs = 0.7;
    const double charge = fit.cs[0] * loop.vs + fit.cp[0] * loop.vctrl;
    loop.reference_edge(0);
    loop.advance(1e-9);
    near(loop.vs, loop.vctrl, 1e-12, "vs and vctrl after the share");
    near(fit.cs[0] * loop.vs + fit.cp[0] * loop.vctrl, charge, 1e-24, "charge after the share");
    near(loop.vctrl, (0.5e-12 * 0.7 + 4e-12 * 0.5) / 4.5e-12, 1e-12, "vctrl after the share");
}

// a line too slow for the reference runs at its own pace, one launch at each fall of ph5, each a
// ahead of the b of the launch before, and ph5 high at some edges only
void slow_line_runs_free()
{
    const Fit fit = read_fit(cases + "model_linear.fit");
    Loop loop(fit);
    loop.controls.band = 2;
    loop.controls.pump_en = false;
    loop.start(0.9);

    const double period = 12.5e-9, delay = 20e-9, fall = delay / 1.24;
    const int edges = 40;
    int harmonic = 0, late = 0;
    for (int n = 0; n < edges; ++n) {
        loop.advance(n * period);
        const Flags flags = loop.flags(n * period);
        harmonic += flags.harmonic;
        late += flags.late;
        loop.reference_edge(n * period);
    }
    expect(loop.compares.size() >= 28, "a compare for each launch, " + std::to_string(loop.compares.size()) + " in all");
    for (std::size_t n = 0; n < loop.compares.size(); ++n) {
        near(loop.compares[n].error, delay - fall, 1e-3 * ps, "error of compare " + std::to_string(n));
        near(loop.compares[n].time, delay + n * fall, 1e-3 * ps, "end of compare " + std::to_string(n));
    }
    expect(harmonic == edges - 1, "ph5 or x high at " + std::to_string(harmonic) + " of the edges, all but the first");
    expect(late > edges / 2, "late at " + std::to_string(late) + " of the edges");
}

// the window reads vctrl through its sense node, about 53 ns
void window_sense_lag()
{
    const Fit fit = read_fit(cases + "model_linear.fit");
    Loop loop(fit);
    loop.controls.launch_rst = true;
    loop.controls.pump_en = false;
    loop.start(0.5);
    loop.vs = loop.vctrl = 0.44;
    loop.advance(20e-9);
    near(loop.vsense, 0.44 + 0.06 * std::exp(-20e-9 / 53e-9), 1e-9, "sense node after 20 ns");
    expect(!loop.flags(20e-9).low, "low waits for the sense node");
    loop.advance(200e-9);
    expect(loop.flags(200e-9).low, "low once the sense node has followed");
}

void white_jitter_direct()
{
    const Noise white{"white", Noise::Shape::direct, 1e-30, 0};
    near(integrated_jitter(white, 0.2, 80e6, 10e3, 40e6), std::sqrt(1e-30 * (40e6 - 10e3)), 1e-3 * 6.3 * ps,
         "white jitter");
    const Noise flicker{"flicker", Noise::Shape::direct, 0, 1e-24};
    near(integrated_jitter(flicker, 0.2, 80e6, 10e3, 40e6), std::sqrt(1e-24 * std::log(4000.0)), 1e-3 * 2.9 * ps,
         "flicker jitter");
}

void loop_shapes()
{
    expect(shape_gain(Noise::Shape::line, 0.25, 1e3, 80e6) < 1e-4, "the line shape passes low offsets");
    near(shape_gain(Noise::Shape::control, 0.25, 1e3, 80e6), 1, 1e-4, "control shape at a low offset");
    near(shape_gain(Noise::Shape::line, 0.25, 40e6, 80e6), 4 / (1.75 * 1.75), 1e-9,
         "line shape at half the reference");
}

void reader_missing_file()
{
    fails([] { read_fit(cases + "model_no_such_file.fit"); }, "cannot read");
}

void reader_missing_record()
{
    fails([] { read_fit(cases + "model_missing_record.fit"); }, "no replica record");
}

void reader_garbled_number()
{
    fails([] { read_fit(cases + "model_garbled_number.fit"); }, "'4e-1.2' is not a number");
}

void reader_repeated_and_short()
{
    fails([] { edited("replica 0\n", "replica 0\nreplica 1e-9\n"); }, "replica is repeated");
    fails([] { edited("delay 3 0.9 ", "delay 3 0.85 "); }, "band 3: delay points do not span");
    fails([] { edited("pump 5 0.65 56.25e-6 56.25e-6\n", ""); }, "band 5: pump needs at least 3 points");
    fails([] { edited("cap 5 0.5e-12 4e-12\n", ""); }, "band 5: no cap");
    fails([] { edited("cap 5 ", "cap 4 "); }, "cap of band 4 is repeated");
    fails([] { edited("cap 5 0.5e-12 4e-12", "cap 5 4e-12"); }, "cap takes 3 fields");
    fails([] { edited("preset_settle 2 100e-9\n", ""); }, "band 2: no preset_settle");
    fails([] { edited("preset_settle 2 100e-9", "preset_settle 2 0"); }, "must be positive");
}

// the band's own capacitors set beta and the share, and its own time constant the preset
void filter_follows_band()
{
    const Fit fit = edited("cap 4 0.5e-12 4e-12", "cap 4 1e-12 8e-12");
    const Spread spread = loop_spread(fit);
    near(spread.beta_min, 0.125, 1e-9, "beta of the band with twice the capacitance");
    near(spread.beta_max, 0.25, 1e-9, "beta of the other bands");
    near(beta_at(fit, 4, 0.6), 0.125, 1e-9, "beta in band 4");

    Loop share(fit);
    share.controls.band = 4;
    share.controls.launch_rst = true;
    share.controls.pump_en = false;
    share.start(0.5);
    share.vs = 0.7;
    share.reference_edge(0);
    share.advance(1e-9);
    near(share.vctrl, (1e-12 * 0.7 + 8e-12 * 0.5) / 9e-12, 1e-12, "share in band 4");

    const Fit slow = edited("preset_settle 3 100e-9", "preset_settle 3 250e-9");
    for (int band : {2, 3}) {
        Loop loop(slow);
        loop.controls.band = band;
        loop.controls.launch_rst = true;
        loop.controls.pump_en = false;
        loop.controls.preset = true;
        loop.start(0.9);
        loop.advance(250e-9);
        const double tau = band == 3 ? 250e-9 : 100e-9;
        near(loop.vctrl, 0.4 + 0.5 * std::exp(-250e-9 / tau), 1e-6, "preset in band " + std::to_string(band));
        near(loop.vs, loop.vctrl, 1e-12, "vs under preset in band " + std::to_string(band));
    }
}

void worst_pick_both_orders()
{
    expect(worst_index({1.0, 3.0}) == 1, "largest last");
    expect(worst_index({3.0, 1.0}) == 0, "largest first");
    expect(worst_index({1.0, 3.0}, false) == 0, "smallest first");
    expect(worst_index({3.0, 1.0}, false) == 1, "smallest last");
    fails([] { worst_index({}); }, "no values");
}

void fit_change()
{
    const Fit base = read_fit(cases + "model_linear.fit");
    const Fit larger = edited("cap 6 0.5e-12 4e-12", "cap 6 0.5e-12 4.4e-12");
    near(compare_fits(base, base).worst_pct(), 0, 1e-12, "a fit against itself");
    near(compare_fits(larger, base).worst_pct(), 10, 1e-9, "main capacitance 10% up");
    near(compare_fits(base, larger).worst_pct(), 100.0 * 0.4 / 4.4, 1e-9, "main capacitance against the larger");
    near(compare_fits(edited("preset_settle 2 100e-9", "preset_settle 2 120e-9"), base).worst_pct(), 20, 1e-9,
         "preset settling 20% up");
    near(compare_fits(edited("window 0.45 0.85", "window 0.45 0.8"), base).worst_pct(), 10, 1e-9,
         "high threshold 50 mV down in a range of 0.5 V");
    fails([&] { compare_fits(edited("corner tt_25C_1v80", "corner ff_m40C_1v89"), base); }, "different corners");
}

// ln D = ln 10 ns + 2 u + 1.5 u^2 + 0.8 u^3 with u = v - 0.4: a not-a-knot spline holds a cubic exactly
void log_spline_known_values()
{
    auto exact = [](double v) {
        const double u = v - 0.4;
        return 10e-9 * std::exp(2 * u + 1.5 * u * u + 0.8 * u * u * u);
    };
    auto exact_slope = [&](double v) {
        const double u = v - 0.4;
        return exact(v) * (2 + 3 * u + 2.4 * u * u);
    };
    for (const std::vector<double>& points : {std::vector<double>{0.4, 0.55, 0.75, 0.9},
                                             std::vector<double>{0.4, 0.5, 0.6, 0.7, 0.9}}) {
        Curve curve;
        curve.form = Curve::Form::log_spline;
        for (double v : points) {
            curve.vctrl.push_back(v);
            curve.value.push_back(exact(v));
        }
        curve.prepare();
        const std::string count = std::to_string(points.size()) + " points";
        for (double v : {0.41, 0.5, 0.65, 0.83, 0.9}) {
            near(curve.at(v) / exact(v), 1, 1e-12, "delay at " + std::to_string(v) + " V from " + count);
            near(curve.slope(v) / exact_slope(v), 1, 1e-9, "slope at " + std::to_string(v) + " V from " + count);
        }
        near(curve.at(0.3), exact(0.4), 1e-21, "held below the table");
        near(curve.at(1.0), exact(0.9), 1e-21, "held above the table");
        near(curve.slope(1.0) / exact_slope(0.9), 1, 1e-9, "slope above the table");
    }

    Curve short_curve;
    short_curve.form = Curve::Form::log_spline;
    short_curve.vctrl = {0.4, 0.6, 0.9};
    short_curve.value = {1e-8, 2e-8, 4e-8};
    fails([&] { short_curve.prepare(); }, "at least 4 points");
}

// the linear fit read as a log spline, with one more replacement
Fit spline_fit(const std::string& from, const std::string& to)
{
    std::string text = text_of(cases + "model_linear.fit");
    text.replace(text.find("vdd 1.8\n"), 8, "vdd 1.8\ndelay_form log_spline\n");
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw Failure{"the linear fit has no '" + from + "'"};
    text.replace(at, from.size(), to);
    std::istringstream in(text);
    return parse_fit(in, "spline");
}

// a straight table stays close to straight, and one that bends back between its points is refused
void log_spline_must_grow()
{
    const Fit fit = spline_fit("range", "range");
    near(fit.loop_delay(2, 0.55), 13e-9, 0.05e-9, "spline of a straight table");
    fails([] { spline_fit("delay 4 0.7 2.000000e-08", "delay 4 0.7 2.190000e-08"); },
          "band 4: the delay interpolation does not grow");
    fails([] { spline_fit("delay_form log_spline", "delay_form cubic"); }, "not linear or log_spline");
}

// the loop bench's fit: band 2 alone, without the logic's records, and with the noise records
// only where asked, as in the jitter bench's fit
std::string loop_fit_text(int extra_band, bool noise = false)
{
    std::istringstream in(text_of(cases + "model_linear.fit"));
    std::string text = "loop_band 2\n";
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string record, band;
        words >> record >> band;
        if ((record == "delay" || record == "pump" || record == "reset_path") && band != "2" &&
            band != std::to_string(extra_band))
            continue;
        if (record == "window" || record == "lock_window" || record == "harmonic" || record == "monitor" ||
            (record == "noise" && !noise))
            continue;
        text += line + "\n";
    }
    return text;
}

void loop_fit()
{
    std::istringstream in(loop_fit_text(2));
    const Fit fit = parse_fit(in, "loop");
    const LockPoint lock = lock_point(fit, 80e6, 2);
    near(lock.vctrl, 0.525, 1e-9, "lock point of the loop fit");
    near(lock.beta, 0.25, 1e-9, "beta of the loop fit");
    expect(preset_band(fit, 80e6) == 2, "the loop fit's own band is the preset");
    expect(step_response(fit, 80e6, 2, 100 * ps, 4).size() == 4, "step response from the loop fit");
    fails([&] { lock_point(fit, 80e6, 1); }, "band 1 is not in the fit");
    fails([&] { loop_spread(fit); }, "a full fit is needed");
    fails([&] { compare_fits(fit, read_fit(cases + "model_linear.fit")); }, "a full fit is needed");

    std::istringstream extra(loop_fit_text(3));
    fails([&] { parse_fit(extra, "extra"); }, "band 3: a loop fit holds band 2 alone");
    std::string without = loop_fit_text(2);
    without.replace(without.find("loop_band 2\n"), 12, "");
    std::istringstream full(without);
    fails([&] { parse_fit(full, "without"); }, "no window record");
}

void jitter_of_reduced_fit()
{
    std::istringstream in(loop_fit_text(2, true));
    const Fit fit = parse_fit(in, "jitter");
    const JitterBudget budget = random_jitter(fit, 80e6, 10e3, 40e6);
    expect(budget.lock.band == 2, "the jitter is taken at the fit's own band");
    near(budget.lock.vctrl, 0.525, 1e-9, "lock point of the jitter fit");
    expect(budget.sources.size() == 3, "one figure a noise record");
    expect(budget.sources[0].name == "white", "the sources keep the fit's order");
    near(budget.sources[0].rms, std::sqrt(1e-30 * (40e6 - 10e3)), 1e-3 * 6.3 * ps, "white source through G = 1");
    double sum = 0;
    for (const SourceJitter& source : budget.sources)
        sum += source.rms * source.rms;
    near(budget.total, std::sqrt(sum), 1e-18, "root sum of squares");

    std::istringstream bare(loop_fit_text(2));
    const Fit quiet = parse_fit(bare, "quiet");
    fails([&] { random_jitter(quiet, 80e6, 10e3, 40e6); }, "no noise records");
    const Fit full = read_fit(cases + "model_linear.fit");
    near(random_jitter(full, 80e6, 10e3, 40e6).total, budget.total, 1e-18, "the same records in a full fit");
}

}

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests{
        {"first_order_decay", first_order_decay},
        {"phase_step", phase_step},
        {"bandwidth", bandwidth},
        {"loop_spread_of_linear_fit", loop_spread_of_linear_fit},
        {"filter_follows_band", filter_follows_band},
        {"share_keeps_charge", share_keeps_charge},
        {"slow_line_runs_free", slow_line_runs_free},
        {"window_sense_lag", window_sense_lag},
        {"white_jitter_direct", white_jitter_direct},
        {"loop_shapes", loop_shapes},
        {"reader_missing_file", reader_missing_file},
        {"reader_missing_record", reader_missing_record},
        {"reader_garbled_number", reader_garbled_number},
        {"reader_repeated_and_short", reader_repeated_and_short},
        {"worst_pick_both_orders", worst_pick_both_orders},
        {"fit_change", fit_change},
        {"log_spline_known_values", log_spline_known_values},
        {"log_spline_must_grow", log_spline_must_grow},
        {"loop_fit", loop_fit},
        {"jitter_of_reduced_fit", jitter_of_reduced_fit},
    };
    int passed = 0, failed = 0;
    for (const auto& [name, test] : tests) {
        try {
            test();
            ++passed;
        } catch (const Failure& failure) {
            ++failed;
            std::cout << "FAIL " << name << ": " << failure.what << "\n";
        } catch (const Error& error) {
            ++failed;
            std::cout << "FAIL " << name << ": unexpected error: " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
