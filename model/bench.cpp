#include "analysis.hpp"
#include "closed.hpp"
#include "fit.hpp"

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
    return {name, true, ""};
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
        locked_in(fit, run, fref, 0, 20 * us, "locks_in_band"),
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

// a step of the reference from 80 to 72 MHz in lock, which the detector flags until lock is lost
std::vector<Check> lock_loss(const Fit& fit)
{
    const Scenario scenario = step_after_lock(fit, 80e6, 72e6, 1 * us);
    const Run run = run_closed(fit, scenario);

    const double drop = first_drop_after(run, scenario.change_at);
    const bool loss = ever(run, scenario.change_at, [](const Sample& s) { return s.status & 0x02; });
    const bool harmonic = ever(run, scenario.change_at, [](const Sample& s) { return s.status & 0x04; });
    return {
        {"lock_clears", drop < scenario.change_at + 1 * us, "lock fell at " + at_us(drop)},
        {"loss_recorded", loss && !harmonic, harmonic ? "a harmonic restarted the loop" : "no loss of lock in the status"},
        locked_in(fit, run, 72e6, std::min(drop, scenario.end), 20 * us, "relocks_at_72mhz"),
        no_fail(run),
        plates("restart_in_preset", {&run}),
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
