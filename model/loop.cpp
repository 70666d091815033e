#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// the window's sense node, 53 kohm and 1 pf in circuits/vc_window.spice
constexpr double sense_tau = 53e3 * 1e-12;

}

Loop::Loop(const Fit& fit_in) : fit(fit_in)
{
    step_limit = 50e-12;
    if (fit.replica_tau > 0)
        step_limit = std::min(step_limit, fit.replica_tau / 4);
}

void Loop::start(double v)
{
    vs = vctrl = vline = vsense = v;
}

double Loop::line_delay() const
{
    return delay_scale(time) * fit.loop_delay(controls.band, vline);
}

void Loop::advance(double until)
{
    while (true) {
        auto next = std::min_element(shares.begin(), shares.end());
        while (next != shares.end() && *next <= time) {
            const int band = controls.band;
            vs = vctrl = (fit.cs[band] * vs + fit.cp[band] * vctrl) / (fit.cs[band] + fit.cp[band]);
            if (fit.replica_tau == 0)
                vline = vctrl;
            shares.erase(next);
            next = std::min_element(shares.begin(), shares.end());
        }
        if (time >= until)
            return;
        const double stop = next == shares.end() ? until : std::min(until, *next);
        step(std::min(step_limit, stop - time));
    }
}

void Loop::step(double dt)
{
    // filter nodes under preset
    const double before = vctrl;
    if (controls.preset) {
        const double target = controls.presethi ? fit.preset_high : fit.preset_low;
        const double keep = std::exp(-dt / fit.preset_tau[controls.band]);
        vs = target + (vs - target) * keep;
        vctrl = target + (vctrl - target) * keep;
    }
    const double drive = (before + vctrl) / 2;
    vsense = drive + (vsense - drive) * std::exp(-dt / sense_tau);

    // replica settling
    double middle = drive;
    if (fit.replica_tau > 0) {
        const double line_before = vline;
        vline = drive + (vline - drive) * std::exp(-dt / fit.replica_tau);
        middle = (line_before + vline) / 2;
    } else {
        vline = vctrl;
    }

    // a launch armed while ph5 was high starts as it falls
    const double rate = 1 / (delay_scale(time + dt / 2) * fit.loop_delay(controls.band, middle));
    const double fall = ph5_fall_share(middle);
    double ta = -1;
    if (armed && !flight.empty() && flight.back().progress < fall && flight.back().progress + rate * dt >= fall)
        ta = time + (fall - flight.back().progress) / rate;

    // launches in flight
    std::vector<std::pair<long, double>> landed;
    for (auto it = flight.begin(); it != flight.end();) {
        const double progress = it->progress + rate * dt;
        if (progress >= 1) {
            landed.emplace_back(it->index, time + (1 - it->progress) / rate);
            it = flight.erase(it);
        } else {
            it->progress = progress;
            ++it;
        }
    }
    time += dt;

    // in time order
    auto next = landed.begin();
    for (; next != landed.end() && (ta < 0 || next->second <= ta); ++next)
        arrive(next->first, next->second);
    if (ta >= 0) {
        launch(ta);
        flight.back().progress = rate * (time - ta);
    }
    for (; next != landed.end(); ++next)
        arrive(next->first, next->second);
}

// A launch pairs its a with the b of the launch before it, when the detector was out of reset at
// both launches; a launch with no compare still lets its edge's share happen.
void Loop::launch(double ta)
{
    armed = false;
    const long index = launches++;
    const bool detector = !controls.pfd_rst;
    if (in_line && last_detector_on && detector) {
        const auto b = arrived.find(index - 1);
        if (b != arrived.end())
            resolve(armed_edge, ta, b->second - ta);
        else
            waiting[index - 1] = {armed_edge, ta};
    } else {
        shares.push_back(ta + fit.share_delay);
    }
    arrived.clear();
    flight.push_back({index, 0.0});
    in_line = true;
    last_detector_on = detector;
}

void Loop::arrive(long index, double tb)
{
    const auto waits = waiting.find(index);
    if (waits != waiting.end()) {
        resolve(waits->second.edge, tb, tb - waits->second.ta);
        waiting.erase(waits);
    } else if (index == launches - 1) {
        arrived[index] = tb;
    }
}

// The pump's time in a cycle is limited to the part of the period before the share slot, since
// the detector's range is one period and the share waits for both of its outputs to reset.
void Loop::resolve(long edge, double tc, double error)
{
    const Compare compare{edge, tc, error};
    compares.push_back(compare);
    if (on_compare)
        on_compare(compare);

    if (controls.pump_en && !controls.pfd_rst) {
        const double limit = std::max(0.0, last_period - fit.share_delay - fit.share_width);
        const double net = std::clamp(error - fit.pump_offset, -limit, limit);
        const Curve& pump = net > 0 ? fit.pump_up[controls.band] : fit.pump_down[controls.band];
        vs -= pump.at(vctrl) * net / fit.cs[controls.band];
        hold_range(vs);
    }
    shares.push_back(tc + fit.share_delay);
}

void Loop::empty_line()
{
    flight.clear();
    arrived.clear();
    waiting.clear();
    in_line = false;
    armed = false;
}

// ph5 falls where the fit's harmonic record puts it, D / harmonic_share after its launch; a fit
// without the record takes the stage count, 16 stage delays and the reset path
double Loop::ph5_fall_share(double v) const
{
    if (fit.harmonic_share > 0)
        return std::min(1.0, 1 / fit.harmonic_share);
    const double delay = fit.loop_delay(controls.band, v);
    const double reset = fit.reset_path[controls.band];
    return (16 * (delay - reset) / 20 + reset) / delay;
}

// x stays high for about half the loop delay, from its launch to ph9's rise and the reset path,
// and ph5 rises half a loop delay before it falls, so ph5 or x is high from a launch to its ph5 fall
bool Loop::line_busy() const
{
    const double fall = ph5_fall_share(vline);
    return std::any_of(flight.begin(), flight.end(), [&](const Launch& l) { return l.progress < fall; });
}

Flags Loop::flags(double) const
{
    Flags flags;
    if (!compares.empty() && !edge_time.empty() && compares.back().time >= edge_time.rbegin()->second) {
        flags.early = compares.back().error < -fit.lock_window;
        flags.late = compares.back().error > fit.lock_window;
    }
    flags.low = vsense < fit.window_low;
    flags.high = vsense > fit.window_high;

    // ph5 or x at the edge, as the launcher's flop samples it
    if (edges > 0 && !controls.launch_rst && controls.en)
        flags.harmonic = line_busy();
    return flags;
}

// A rising edge arms the next launch, which starts at once if ph5 has fallen since the last
// launch and waits for its fall if not; an edge that finds a launch armed adds nothing.
void Loop::reference_edge(double now)
{
    advance(now);
    const long k = edges++;
    if (k > 0)
        last_period = now - edge_time[k - 1];
    edge_time[k] = now;

    if (controls.launch_rst || !controls.en) {
        empty_line();
        shares.push_back(now + fit.share_delay);
    } else if (armed) {
        shares.push_back(now + fit.share_delay);
    } else {
        armed = true;
        armed_edge = k;
        if (flight.empty() || flight.back().progress >= ph5_fall_share(vline))
            launch(now);
    }

    // keep a few cycles of history
    while (edge_time.size() > 4)
        edge_time.erase(edge_time.begin());
}

}
