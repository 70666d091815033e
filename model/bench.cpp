#include "analysis.hpp"
#include "closed.hpp"
#include "fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double us = 1e-6;

struct Check {
    std::string name;
    bool ok;
    std::string why;
    std::string note = ""; // printed with a pass
};

struct Case {
    std::string name;
    std::function<std::vector<Check>(const Fit&)> run;
};

std::string text(double value, const char* unit)
{
    std::ostringstream out;
    out.precision(4);
    out << value << " " << unit;
    return out.str();
}

std::string status_text(int status)
{
    char text[16];
    std::snprintf(text, sizeof text, "status 0x%02x", status);
    return text;
}

std::string at_us(double time)
{
    return time == never ? "never" : text(time / us, "us");
}

bool can_lock(const Fit& fit, double fref, int band, double scale = 1)
{
    const double target = 1 / fref + fit.pump_offset;
    return fit.loop_delay(band, fit.vmin) * scale <= target && target <= fit.loop_delay(band, fit.vmax) * scale;
}

const Sample& sample_at(const Run& run, double time)
{
    for (const Sample& sample : run.trace)
        if (sample.time >= time)
            return sample;
    return run.trace.back();
}

double last_edge_before(const Run& run, double time)
{
    double last = never;
    for (const Sample& sample : run.trace)
        if (sample.time < time)
            last = sample.time;
    return last;
}

double first_lock_after(const Run& run, double time)
{
    for (const Sample& sample : run.trace)
        if (sample.time > time && sample.lock)
            return sample.time;
    return never;
}

double first_drop_after(const Run& run, double time)
{
    for (double drop : run.dropped)
        if (drop > time)
            return drop;
    return never;
}

bool ever(const Run& run, double from, const std::function<bool(const Sample&)>& test)
{
    for (const Sample& sample : run.trace)
        if (sample.time >= from && test(sample))
            return true;
    return false;
}

bool preset_after(const Run& run, double from)
{
    return ever(run, from, [](const Sample& s) { return s.preset; });
}

bool band_left(const Run& run, double from, int band)
{
    return ever(run, from, [&](const Sample& s) { return s.band != band; });
}

bool status_bit(const Run& run, double from, int bit)
{
    return ever(run, from, [&](const Sample& s) { return (s.status >> bit) & 1; });
}

// status bits
constexpr int loss_bit = 1, harmonic_bit = 2, fail_bit = 3, lost_bit = 4;

// lock, found by a run that ends at it
double lock_time(const Fit& fit, Scenario scenario)
{
    scenario.stop_at_lock = true;
    const double time = run_closed(fit, scenario).lock_time;
    if (time == never)
        throw Error("no lock to start the case from");
    return time;
}

Check locked_in(const Fit& fit, const Run& run, double fref, double from, double within, const std::string& name)
{
    const double time = first_lock_after(run, from);
    if (time == never)
        return {name, false, "no lock by " + at_us(run.trace.back().time)};
    if (time - from > within)
        return {name, false, "lock after " + at_us(time - from)};
    const int band = sample_at(run, time).band;
    if (!can_lock(fit, fref, band))
        return {name, false, "locked in band " + std::to_string(band) + ", which has no lock point"};
    return {name, true, "", "lock in band " + std::to_string(band) + " after " + at_us(time - from)};
}

Check no_fail(const Run& run)
{
    const bool failed = ever(run, 0, [](const Sample& s) { return s.cal_fail; });
    return {"no_cal_fail", !failed, "calibration failed"};
}

// Every band move of the runs must land under the filter's preset and be followed by the whole
// preset hold; a case that exists to move the band must also make the moves it names.
Check plates(const std::string& name, const std::vector<const Run*>& runs, int up_needed = 0, int down_needed = 0)
{
    int up = 0, down = 0, unguarded = 0, short_presets = 0;
    for (const Run* run : runs) {
        for (const Move& move : run->moves)
            ++(move.to > move.from ? up : down);
        unguarded += run->unguarded_moves;
        short_presets += run->short_presets;
    }
    const std::string moves = std::to_string(up) + (up == 1 ? " move" : " moves") + " up and " + std::to_string(down) + " down";
    std::string why = moves;
    if (unguarded > 0)
        why += ", " + std::to_string(unguarded) + " of them outside preset";
    if (short_presets > 0)
        why += ", " + std::to_string(short_presets) + " followed by a preset shorter than the hold";
    if (up < up_needed || down < down_needed)
        why += ", the case needs " + std::to_string(up_needed) + " up and " + std::to_string(down_needed) + " down";
    const bool ok = unguarded == 0 && short_presets == 0 && up >= up_needed && down >= down_needed;
    return {name, ok, why, moves + ", each under preset"};
}

// the nearest band to the preset band at 80 MHz, other than it, that can lock there
int other_band(const Fit& fit)
{
    const int preset = preset_band(fit, 80e6);
    int other = preset;
    for (int band = 0; band < bands; ++band)
        if (band != preset && can_lock(fit, 80e6, band) &&
            (other == preset || std::abs(band - preset) < std::abs(other - preset)))
            other = band;
    return other;
}

std::vector<Check> cold(const Fit& fit, double fref)
{
    Scenario scenario;
    scenario.fref = fref;
    scenario.end = 30 * us;
    const Run run = run_closed(fit, scenario);
    const double drop = first_drop_after(run, run.lock_time);
    return {
        locked_in(fit, run, fref, 0, 10 * us, "locks_in_band"),
        {"holds", run.lock_time != never && drop == never, "lock fell at " + at_us(drop)},
        no_fail(run),
        plates("search_up_in_preset", {&run}, 1),
    };
}

// a step of the reference some time after lock from the preset band
Scenario step_after_lock(const Fit& fit, double from, double to, double after)
{
    Scenario scenario;
    scenario.fref = from;
    scenario.start_band = preset_band(fit, from);
    scenario.change_at = lock_time(fit, scenario) + after;
    scenario.fref_after = to;
    scenario.end = scenario.change_at + 30 * us;
    return scenario;
}

std::vector<Check> frequency_change(const Fit& fit)
{
    const Scenario scenario = step_after_lock(fit, 40e6, 80e6, 2 * us);
    const Run run = run_closed(fit, scenario);

    const int slow = sample_at(run, scenario.change_at).band;
    const int fast = run.trace.back().band;
    const double drop = first_drop_after(run, scenario.change_at);
    const bool harmonic = ever(run, scenario.change_at, [](const Sample& s) { return s.status & 0x04; });
    return {
        {"harmonic_seen", harmonic, "the harmonic status bit never set after the change"},
        {"lock_clears", drop < scenario.change_at + 1 * us, "lock fell at " + at_us(drop)},
        locked_in(fit, run, 80e6, std::min(drop, scenario.end), 20 * us, "relocks_at_80mhz"),
        {"faster_band", fast < slow, "band " + std::to_string(slow) + " at 40 MHz, " + std::to_string(fast) + " at 80 MHz"},
        no_fail(run),
        plates("search_down_in_preset", {&run}, 0, 1),
    };
}

std::vector<Check> reach(const Fit& fit)
{
    Scenario below;
    below.fref = 5e6;
    below.end = 400 * us;
    const Run failing = run_closed(fit, below);
    const bool failed = failing.trace.back().cal_fail;
    const bool locked = failing.lock_time != never;
    std::string why = locked ? "locked at " + at_us(failing.lock_time) : "no calibration failure by 400 us";
    if (!failing.lost_at.empty())
        why += ", the monitor raised lost " + std::to_string(failing.lost_at.size()) + " times";

    std::vector<Check> checks{{"fails_at_5mhz", failed && !locked, why}};
    std::vector<Run> runs;

    // a reference below every corner's reach whose half period is still shorter than the monitor's time
    Scenario slow;
    slow.fref = 10e6;
    slow.end = 200 * us;
    const Run ten = run_closed(fit, slow);
    checks.push_back({"fails_at_10mhz", ten.trace.back().cal_fail && ten.lock_time == never,
                      ten.lock_time != never ? "locked at " + at_us(ten.lock_time) : "no calibration failure by 200 us"});
    std::vector<const Run*> all{&failing, &ten};

    for (double fref : {35e6, 85e6}) {
        Scenario scenario;
        scenario.fref = fref;
        scenario.end = 60 * us;
        runs.push_back(run_closed(fit, scenario));
        const std::string name = "locks_at_" + std::to_string(static_cast<int>(fref / 1e6)) + "mhz";
        checks.push_back(locked_in(fit, runs.back(), fref, 0, 60 * us, name));
    }
    for (const Run& run : runs)
        all.push_back(&run);
    checks.push_back(plates("search_in_preset", all, 1));
    return checks;
}

std::vector<Check> stopped_reference(const Fit& fit)
{
    Scenario scenario;
    scenario.fref = 80e6;
    scenario.start_band = preset_band(fit, 80e6);
    scenario.stop_at = lock_time(fit, scenario) + 1 * us;
    scenario.stop_for = 1 * us;
    scenario.end = scenario.stop_at + scenario.stop_for + 25 * us;
    const Run run = run_closed(fit, scenario);

    const double back = scenario.stop_at + scenario.stop_for;
    const double last = last_edge_before(run, scenario.stop_at);
    const double drop = first_drop_after(run, last);
    const double limit = last + 0.5 / scenario.fref + fit.monitor_lost + 1e-9;
    return {
        {"lock_clears_at_once", drop <= limit, "lock fell at " + at_us(drop) + ", lost due by " + at_us(limit)},
        {"lost_in_status", (sample_at(run, back).status & 0x10) != 0, "status bit 4 clear at the return"},
        locked_in(fit, run, 80e6, back, 20 * us, "relocks"),
        no_fail(run),
        plates("restart_in_preset", {&run}),
    };
}

// the line slows by 20% over 20 us, as from heating, so the loop walks vctrl toward the low window
std::vector<Check> drift(const Fit& fit)
{
    Scenario scenario;
    scenario.fref = 80e6;
    scenario.start_band = preset_band(fit, 80e6);
    scenario.drift_at = lock_time(fit, scenario) + 1 * us;
    scenario.drift_until = scenario.drift_at + 20 * us;
    scenario.drift_rate = 0.2 / (20 * us);
    scenario.end = scenario.drift_until + 20 * us;
    const Run run = run_closed(fit, scenario);

    const Sample& before = sample_at(run, scenario.drift_at);
    const Sample& after = sample_at(run, scenario.drift_until);
    const Sample& end = run.trace.back();
    const bool moved = after.band != before.band || after.vctrl < before.vctrl - 0.02;
    std::ostringstream walk;
    walk << "vctrl " << before.vctrl << " V to " << after.vctrl << " V in band " << after.band;
    return {
        {"vctrl_moves", moved, walk.str()},
        {"locked_at_end", end.lock, "no lock at the end of the run"},
        {"band_reaches", can_lock(fit, 80e6, end.band, 1.2),
         "band " + std::to_string(end.band) + " cannot lock the slowed line"},
        no_fail(run),
        plates("moves_in_preset", {&run}),
    };
}

std::vector<Check> force_band(const Fit& fit)
{
    const int forced = other_band(fit);

    Scenario scenario;
    scenario.fref = 80e6;
    scenario.force_band = forced;
    scenario.end = 25 * us;
    const Run run = run_closed(fit, scenario);

    // the override is written on the first two edges after reset
    const double settled = 3 / scenario.fref;
    const bool held = !ever(run, settled, [&](const Sample& s) { return s.band != forced; });
    return {
        {"band_held", held, "band left " + std::to_string(forced)},
        locked_in(fit, run, 80e6, 0, 20 * us, "locks"),
        no_fail(run),
        plates("override_in_preset", {&run}, forced > 0 ? 1 : 0),
    };
}

// a new forced band written in lock is taken through a preset and a relock
std::vector<Check> force_change(const Fit& fit)
{
    Scenario scenario;
    scenario.fref = 80e6;
    scenario.start_band = preset_band(fit, 80e6);
    scenario.override_at = lock_time(fit, scenario) + 1 * us;
    scenario.override_band = other_band(fit);
    scenario.end = scenario.override_at + 25 * us;
    const Run run = run_closed(fit, scenario);

    const double drop = first_drop_after(run, scenario.override_at);
    const Sample& end = run.trace.back();
    return {
        {"lock_clears", drop < scenario.override_at + 0.1 * us,
         drop == never ? "lock never fell" : "lock fell " + at_us(drop - scenario.override_at) + " after the write"},
        locked_in(fit, run, 80e6, std::min(drop, scenario.end), 20 * us, "relocks"),
        {"in_forced_band", end.band == scenario.override_band,
         "band " + std::to_string(end.band) + " at the end, " + std::to_string(scenario.override_band) + " forced"},
        no_fail(run),
        plates("override_in_preset", {&run}, scenario.override_band > scenario.start_band,
               scenario.override_band < scenario.start_band),
    };
}

// A step of the reference from 80 to 72 MHz in lock. The loop pulls it in within its band, so
// lock is held or regained there without a preset; before the loss rule followed a sustained
// error, the step cleared lock after four bad cycles and restarted the search through a preset.
std::vector<Check> lock_loss(const Fit& fit)
{
    const Scenario scenario = step_after_lock(fit, 80e6, 72e6, 1 * us);
    const Run run = run_closed(fit, scenario);

    const double drop = first_drop_after(run, scenario.change_at);
    const int band = sample_at(run, scenario.change_at).band;
    const bool loss = status_bit(run, scenario.change_at, loss_bit);
    return {
        {"no_preset", !preset_after(run, scenario.change_at) && !band_left(run, scenario.change_at, band),
         "preset or band move after the step",
         drop == never ? "lock held in band " + std::to_string(band) : "lock fell and came back in band " + std::to_string(band)},
        drop == never ? Check{"locked_at_72mhz", run.trace.back().lock && can_lock(fit, 72e6, band), "no lock at the end"}
                      : locked_in(fit, run, 72e6, drop, 20 * us, "locked_at_72mhz"),
        {"loss_recorded_as_it_was", loss == (drop != never),
         drop == never ? "loss of lock in the status with lock held" : "lock fell with no loss of lock in the status"},
        no_fail(run),
        plates("restart_in_preset", {&run}),
    };
}

// from lock in the preset band, disturbed 1 us after lock
Scenario from_lock(const Fit& fit, double fref, double& at)
{
    Scenario scenario;
    scenario.fref = fref;
    scenario.start_band = preset_band(fit, fref);
    at = lock_time(fit, scenario) + 1 * us;
    scenario.end = at + 15 * us;
    return scenario;
}

// one missing edge, one edge late by 30% of a period, and a 3% step of 0.5 us, which the loop
// pulls in by itself: lock is held or regained in the band in use, with no preset
std::vector<Check> short_excursion(const Fit& fit)
{
    std::vector<Check> checks;
    std::vector<Run> runs;
    for (double fref : {80e6, 40e6}) {
        const std::string mhz = std::to_string(static_cast<int>(fref / 1e6)) + "mhz";
        for (const std::string kind : {"missing_edge", "late_edge", "short_step"}) {
            double at = 0;
            Scenario scenario = from_lock(fit, fref, at);
            if (kind == "missing_edge")
                scenario.skip_at = at;
            else if (kind == "late_edge") {
                scenario.late_at = at;
                scenario.late_by = 0.3 / fref;
            } else {
                scenario.change_at = at;
                scenario.change_for = 0.5 * us;
                scenario.fref_after = fref * 0.97;
            }
            runs.push_back(run_closed(fit, scenario));
            const Run& run = runs.back();
            const int band = sample_at(run, at).band;
            const double drop = first_drop_after(run, at);
            const double back = first_lock_after(run, drop == never ? at : drop);
            int bad = 0;
            for (const Sample& sample : run.trace)
                bad += sample.time >= at && (sample.early || sample.late);
            const bool ok = !preset_after(run, at) && !band_left(run, at, band) && run.trace.back().lock;
            std::string why = preset_after(run, at) ? "preset after the disturbance" : "no preset";
            why += band_left(run, at, band) ? ", band left" : ", band kept";
            why += run.trace.back().lock ? "" : ", no lock at the end";
            const std::string held = drop == never ? "lock held" : "lock regained " + at_us(back - drop) + " after it fell";
            checks.push_back({kind + "_" + mhz, ok, why, held + " through " + std::to_string(bad) + " bad cycles"});
        }
    }
    std::vector<const Run*> all;
    for (const Run& run : runs)
        all.push_back(&run);
    checks.push_back(no_fail(runs.front()));
    checks.push_back(plates("moves_in_preset", all));
    return checks;
}

// a step in lock from 80 MHz to 40 MHz, with the lock band forced or not. A forced band that
// reaches 40 MHz (band 1 at ss -40 C on the drawn line) gets the highest reference below it in
// 5 MHz steps that it misses, so that its error is sustained.
Scenario out_of_reach(const Fit& fit, bool forced, double& at)
{
    Scenario scenario = from_lock(fit, 80e6, at);
    scenario.change_at = at;
    scenario.fref_after = 40e6;
    if (forced) {
        scenario.force_band = scenario.start_band;
        while (scenario.fref_after > 10e6 && can_lock(fit, scenario.fref_after, scenario.force_band))
            scenario.fref_after -= 5e6;
    }
    scenario.end = at + 25 * us;
    return scenario;
}

std::vector<Check> sustained_error(const Fit& fit)
{
    double at = 0;
    const Scenario forced = out_of_reach(fit, true, at);
    const Run held = run_closed(fit, forced);

    double free_at = 0;
    const Scenario free = out_of_reach(fit, false, free_at);
    const Run search = run_closed(fit, free);

    const double drop = first_drop_after(held, at);
    const double free_drop = first_drop_after(search, free_at);
    const int band = forced.force_band;
    const double target = forced.fref_after;
    std::string reach = can_lock(fit, target, band) ? "band " + std::to_string(band) + " reaches " +
                                                          std::to_string(int(target / 1e6)) + " MHz, "
                                                    : "";
    return {
        {"forced_lock_clears", !can_lock(fit, target, band) && drop < at + 10 * us,
         reach + "lock fell at " + at_us(drop), "lock fell " + at_us(drop - at) + " after the step"},
        {"forced_loss_recorded", status_bit(held, at, loss_bit) && !status_bit(held, at, harmonic_bit),
         status_text(held.trace.back().status)},
        {"forced_no_preset", !preset_after(held, at) && !band_left(held, at, band), "preset or band move in force mode"},
        {"lock_clears", free_drop < free_at + 10 * us, "lock fell at " + at_us(free_drop),
         "lock fell " + at_us(free_drop - free_at) + " after the step"},
        {"loss_recorded", status_bit(search, free_at, loss_bit), "no loss of lock in the status"},
        locked_in(fit, search, 40e6, std::min(free_drop, free.end), 20 * us, "relocks_at_40mhz"),
        no_fail(search),
        plates("search_in_preset", {&held, &search}, 1),
    };
}

// references above the range end in lock or calibration failure from a cold start
std::vector<Check> above_range(const Fit& fit)
{
    std::vector<Check> checks;
    std::vector<Run> runs;
    const double limit = 20 * us;
    for (double fref : {90e6, 100e6, 110e6, 120e6, 130e6, 150e6}) {
        Scenario scenario;
        scenario.fref = fref;
        scenario.end = 30 * us;
        runs.push_back(run_closed(fit, scenario));
        const Run& run = runs.back();
        double failed = never;
        for (const Sample& sample : run.trace)
            if (sample.cal_fail && failed == never)
                failed = sample.time;
        const std::string name = "ends_at_" + std::to_string(static_cast<int>(fref / 1e6)) + "mhz";
        if (run.lock_time != never) {
            const int band = sample_at(run, run.lock_time).band;
            const bool ok = run.lock_time <= limit && failed == never && can_lock(fit, fref, band);
            checks.push_back({name, ok, "lock at " + at_us(run.lock_time) + " in band " + std::to_string(band),
                              "lock at " + at_us(run.lock_time) + " in band " + std::to_string(band)});
        } else {
            checks.push_back({name, failed <= limit, "neither lock nor calibration failure by " + at_us(limit),
                              "calibration failure at " + at_us(failed)});
        }
    }
    std::vector<const Run*> all;
    for (const Run& run : runs)
        all.push_back(&run);
    checks.push_back(plates("search_in_preset", all));
    return checks;
}

// Every start band at 40 and 80 MHz, from a cold start: the search ends in lock or in a
// calibration failure within search_edges reference edges, which leaves room for the stall count
// and about twenty full presets, and a start band too slow for the reference at its shortest is
// left.
constexpr int search_edges = 3000;

std::vector<Check> start_bands(const Fit& fit)
{
    std::vector<Check> checks;
    std::vector<Run> runs;
    for (double fref : {80e6, 40e6}) {
        const std::string mhz = std::to_string(static_cast<int>(fref / 1e6)) + "mhz";
        std::string slow, kept;
        for (int start = 0; start < bands; ++start) {
            Scenario scenario;
            scenario.fref = fref;
            scenario.start_band = start;
            scenario.end = (search_edges + 0.5) / fref;
            runs.push_back(run_closed(fit, scenario));
            const Run& run = runs.back();

            int ended = 0;
            while (ended < static_cast<int>(run.trace.size()) && !run.trace[ended].lock && !run.trace[ended].cal_fail)
                ++ended;
            const std::string name = "from_band" + std::to_string(start) + "_" + mhz;
            if (ended == static_cast<int>(run.trace.size())) {
                const Sample& end = run.trace.back();
                std::ostringstream why;
                why << "neither lock nor calibration failure in " << run.trace.size() << " edges, band " << end.band
                    << " at vctrl " << end.vctrl << " V at the end, harmonic " << end.harmonic << ", "
                    << status_text(end.status);
                checks.push_back({name, false, why.str()});
            } else {
                const Sample& end = run.trace[ended];
                const std::string where = " in band " + std::to_string(end.band) + " at edge " + std::to_string(ended + 1);
                if (end.lock)
                    checks.push_back({name, can_lock(fit, fref, end.band), "lock" + where + ", which has no lock point",
                                      "lock" + where});
                else
                    checks.push_back({name, true, "", "calibration failure" + where});
            }

            // a start band too slow at its shortest delay
            if (fit.loop_delay(start, fit.vmin) > 1 / fref + fit.pump_offset) {
                slow += (slow.empty() ? "" : ", ") + std::to_string(start);
                double reached = never;
                for (const Sample& sample : run.trace)
                    if (sample.band == start && reached == never)
                        reached = sample.time;
                if (reached == never || !band_left(run, reached, start))
                    kept += (kept.empty() ? "" : ", ") + std::to_string(start);
            }
        }
        checks.push_back({"slow_start_left_" + mhz, kept.empty(), "start band " + kept + " kept",
                          slow.empty() ? "no start band too slow" : "start band " + slow + " left"});
    }
    std::vector<const Run*> all;
    for (const Run& run : runs)
        all.push_back(&run);
    checks.push_back(plates("search_in_preset", all));
    return checks;
}

// A reference and a band whose lock point lies past a window threshold, the reference nearest
// 80 MHz first. The thresholds sit just inside the ends of the control range, so at some corners
// no band locks past them at 80 MHz itself, and the search walks down to 40 MHz.
struct PastWindow {
    double fref = 0;
    int band = -1;
};

PastWindow past_window(const Fit& fit)
{
    for (double fref = 80e6; fref >= 40e6 - 1; fref -= 0.5e6) {
        const int preset = preset_band(fit, fref);
        int found = -1;
        for (int band = 0; band < bands; ++band) {
            if (!has_lock_point(fit, fref, band))
                continue;
            const double v = lock_point(fit, fref, band).vctrl;
            if ((v > fit.window_high || v < fit.window_low) &&
                (found < 0 || std::abs(band - preset) < std::abs(found - preset)))
                found = band;
        }
        if (found >= 0)
            return {fref, found};
    }
    return {};
}

// A band forced past a window threshold, the override released in lock, then a drift that takes
// vctrl further out. The window acts in lock once the flag has lasted, which is before the drift
// starts, and the drift then checks that the new band has room.
std::vector<Check> window_in_lock(const Fit& fit)
{
    const PastWindow past = past_window(fit);
    const int band = past.band;
    if (band < 0)
        return {{"band_past_window", false, "no band locks past a window threshold from 40 to 80 MHz"}};
    const bool above = lock_point(fit, past.fref, band).vctrl > fit.window_high;

    Scenario scenario;
    scenario.fref = past.fref;
    scenario.force_band = band;
    scenario.release_at = lock_time(fit, scenario) + 1 * us;
    scenario.drift_at = scenario.release_at + 1 * us;
    scenario.drift_until = scenario.drift_at + 10 * us;
    scenario.drift_rate = (above ? -0.1 : 0.1) / (10 * us);
    scenario.end = scenario.drift_until + 20 * us;
    const Run run = run_closed(fit, scenario);

    double moved = never;
    int to = band;
    for (const Sample& sample : run.trace)
        if (sample.time > scenario.release_at && sample.band != band && moved == never) {
            moved = sample.time;
            to = sample.band;
        }
    const Sample& end = run.trace.back();
    std::ostringstream where;
    where << "band " << end.band << " at vctrl " << end.vctrl << " V, reference " << past.fref / 1e6 << " MHz";
    const bool inside = end.vctrl >= fit.window_low && end.vctrl <= fit.window_high;
    return {
        {"band_moves", moved != never && (to > band) == above,
         moved == never ? "band " + std::to_string(band) + " kept" : "band " + std::to_string(band) + " to " + std::to_string(to),
         "band " + std::to_string(band) + " to " + std::to_string(to) + " " + at_us(moved - scenario.release_at) +
             " after the release"},
        {"locked_inside_window", end.lock && inside, where.str()},
        no_fail(run),
        plates("moves_in_preset", {&run}, above ? 1 : 0, above ? 0 : 1),
    };
}

// each status bit set by its own event alone
std::vector<Check> status_bits(const Fit& fit)
{
    // a late edge, which raises the launcher's harmonic flag for an edge, in lock
    double at = 0;
    Scenario late = from_lock(fit, 80e6, at);
    late.late_at = at;
    late.late_by = 0.3 / late.fref;
    const Run disturbed = run_closed(fit, late);
    const bool raised = ever(disturbed, at, [](const Sample& s) { return s.harmonic; });
    const bool any = status_bit(disturbed, at, loss_bit) || status_bit(disturbed, at, harmonic_bit) ||
                     status_bit(disturbed, at, fail_bit) || status_bit(disturbed, at, lost_bit);

    // the reference stopped in the first preset, before any lock
    Scenario stopped;
    stopped.fref = 80e6;
    stopped.stop_at = 0.3 * us;
    stopped.stop_for = 1 * us;
    stopped.end = 15 * us;
    const Run early_stop = run_closed(fit, stopped);

    // a harmonic: from 40 to 80 MHz in a slow band
    const Scenario change = step_after_lock(fit, 40e6, 80e6, 2 * us);
    const Run harmonic = run_closed(fit, change);

    // a sustained error in a forced band
    double forced_at = 0;
    const Run loss = run_closed(fit, out_of_reach(fit, true, forced_at));

    return {
        {"late_edge_sets_none", raised && !any && disturbed.trace.back().lock,
         raised ? status_text(disturbed.trace.back().status) : "the harmonic flag never rose, so the case tests nothing",
         "the harmonic flag rose and no sticky bit was set"},
        {"lost_before_lock", status_bit(early_stop, 0, lost_bit) && !status_bit(early_stop, 0, loss_bit) &&
                                 early_stop.trace.back().lock,
         status_text(early_stop.trace.back().status) + (early_stop.trace.back().lock ? "" : ", no lock")},
        {"harmonic_sets_harmonic", status_bit(harmonic, change.change_at, harmonic_bit) &&
                                       !status_bit(harmonic, 0, lost_bit) && !status_bit(harmonic, 0, fail_bit),
         status_text(harmonic.trace.back().status)},
        {"loss_sets_loss", status_bit(loss, forced_at, loss_bit) && !status_bit(loss, 0, harmonic_bit) &&
                               !status_bit(loss, 0, lost_bit) && !status_bit(loss, 0, fail_bit),
         status_text(loss.trace.back().status)},
    };
}

// Each trim register written once after reset, with the upper bits of the data set, in the
// order rise 1 to 10 then fall 1 to 10. The case does not use the fit.
std::vector<Check> trim_codes(const Fit&)
{
    constexpr int phases = 10, rise_base = 7, fall_base = 17, addresses = 32;
    constexpr int middle = 32;
    const std::vector<int> volatile_addresses{4, 5, 6}; // status and count follow the sequencer

    Logic logic;
    logic.reset();
    logic.clock({}, false);
    logic.release();
    logic.clock({}, false);

    // register values expected at every address but the status and count
    std::vector<int> expected(addresses, 0);
    expected[0] = 0x01;
    expected[1] = 0x03;
    expected[3] = 0x20;
    for (int phase = 1; phase <= phases; ++phase)
        expected[rise_base + phase] = expected[fall_base + phase] = middle;
    auto watched = [&](int address) {
        return std::find(volatile_addresses.begin(), volatile_addresses.end(), address) == volatile_addresses.end();
    };
    auto hex = [](int value) {
        char text[8];
        std::snprintf(text, sizeof text, "0x%02x", value);
        return std::string(text);
    };

    // reset value
    std::string reset_why;
    for (int phase = 1; phase <= phases && reset_why.empty(); ++phase) {
        const int rise = logic.read(rise_base + phase), fall = logic.read(fall_base + phase);
        if (rise != middle || fall != middle || logic.trim_rise(phase) != middle || logic.trim_fall(phase) != middle)
            reset_why = "phase " + std::to_string(phase) + " reads " + hex(rise) + " and " + hex(fall) +
                        ", outputs " + std::to_string(logic.trim_rise(phase)) + " and " +
                        std::to_string(logic.trim_fall(phase));
    }
    std::string others_why;
    auto trim = [&](int address) { return address > rise_base && address <= fall_base + phases; };
    for (int address = 0; address < addresses && others_why.empty(); ++address)
        if (watched(address) && !trim(address) && logic.read(address) != expected[address])
            others_why = "address " + std::to_string(address) + " reads " + hex(logic.read(address)) + " from reset";

    // distinct codes, none of them the reset value
    std::vector<int> codes;
    for (int phase = 1; phase <= phases; ++phase)
        codes.push_back(63 - 3 * (phase - 1));
    for (int phase = 1; phase <= phases; ++phase)
        codes.push_back(3 * (phase - 1));

    for (int index = 0; index < 2 * phases; ++index) {
        const int phase = index % phases + 1;
        const int address = (index < phases ? rise_base : fall_base) + phase;
        logic.write(address, 0xc0 | codes[index]);
        logic.clock({}, false);
        expected[address] = codes[index];
        for (int other = 0; other < addresses && others_why.empty(); ++other)
            if (other != address && watched(other) && logic.read(other) != expected[other])
                others_why = "a write to address " + std::to_string(address) + " left address " +
                             std::to_string(other) + " at " + hex(logic.read(other)) + ", not " + hex(expected[other]);
    }

    std::string read_why, output_why;
    for (int phase = 1; phase <= phases; ++phase) {
        for (const bool rise : {true, false}) {
            const int address = (rise ? rise_base : fall_base) + phase;
            const int code = expected[address];
            const int output = rise ? logic.trim_rise(phase) : logic.trim_fall(phase);
            const std::string name = std::string(rise ? "trim_rise" : "trim_fall") + " of phase " + std::to_string(phase);
            if (read_why.empty() && logic.read(address) != code)
                read_why = name + " reads " + hex(logic.read(address)) + ", written " + hex(0xc0 | code);
            if (output_why.empty() && output != code)
                output_why = name + " output " + std::to_string(output) + ", written " + std::to_string(code);
        }
    }
    return {
        {"reset_value", reset_why.empty(), reset_why, "every code reads and drives 32"},
        {"read_back", read_why.empty(), read_why, "twenty codes read back with bits 7:6 clear"},
        {"outputs", output_why.empty(), output_why, "trim_rise and trim_fall carry the codes"},
        {"others_kept", others_why.empty(), others_why, "every write changed its own register alone"},
    };
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: yanvel-logic-bench FIT...\n";
        return 2;
    }
    const std::vector<Case> cases{
        {"cold_800", [](const Fit& fit) { return cold(fit, 80e6); }},
        {"cold_400", [](const Fit& fit) { return cold(fit, 40e6); }},
        {"frequency_change", frequency_change},
        {"reach", reach},
        {"stopped_reference", stopped_reference},
        {"drift", drift},
        {"force_band", force_band},
        {"force_change", force_change},
        {"lock_loss", lock_loss},
        {"short_excursion", short_excursion},
        {"sustained_error", sustained_error},
        {"above_range", above_range},
        {"start_bands", start_bands},
        {"window_in_lock", window_in_lock},
        {"status_bits", status_bits},
        {"trim_codes", trim_codes},
    };

    int failures = 0;
    for (int i = 1; i < argc; ++i) {
        Fit fit;
        try {
            fit = read_fit(argv[i]);
        } catch (const Error& error) {
            std::cerr << "yanvel-logic-bench: " << error.what() << "\n";
            return 1;
        }
        for (const Case& item : cases) {
            std::vector<Check> checks;
            try {
                checks = item.run(fit);
            } catch (const Error& error) {
                checks = {{"runs", false, error.what()}};
            }
            for (const Check& check : checks) {
                const std::string label = item.name + "/" + check.name + "/" + fit.corner;
                if (check.ok) {
                    std::cout << "pass " << label << (check.note.empty() ? "" : ": " + check.note) << "\n";
                } else {
                    std::cout << "FAIL " << label << ": " << check.why << "\n";
                    ++failures;
                }
            }
        }
    }
    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << cases.size() << "\n";
    return 0;
}
