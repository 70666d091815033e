#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

Loop::Loop(const Fit& fit_in) : fit(fit_in)
{
    step_limit = 50e-12;
    if (fit.replica_tau > 0)
        step_limit = std::min(step_limit, fit.replica_tau / 4);
}

void Loop::start(double v)
{
    vs = vctrl = vline = v;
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

    // replica settling
    double middle = drive;
    if (fit.replica_tau > 0) {
        const double line_before = vline;
        vline = drive + (vline - drive) * std::exp(-dt / fit.replica_tau);
        middle = (line_before + vline) / 2;
    } else {
        vline = vctrl;
    }

    // launches in flight
    const double rate = 1 / (delay_scale(time + dt / 2) * fit.loop_delay(controls.band, middle));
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
    for (const auto& [launch, tb] : landed)
        arrive(launch, tb);
}

void Loop::arrive(long launch, double tb)
{
    const long edge = launch + 1;
    if (edge_time.count(edge)) {
        if (open[edge])
            resolve(edge, tb, tb - edge_time[edge]);
        return;
    }
    arrived[launch] = tb;
}

// The pump's time in a cycle is limited to the part of the period before the share slot, since
// the detector's range is one period and the share waits for both of its outputs to reset.
void Loop::resolve(long edge, double tc, double error)
{
    open[edge] = false;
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

Flags Loop::flags(double now) const
{
    Flags flags;
    if (!compares.empty() && compares.back().edge == edges - 1) {
        flags.early = compares.back().error < -fit.lock_window;
        flags.late = compares.back().error > fit.lock_window;
    }
    flags.low = vctrl < fit.window_low;
    flags.high = vctrl > fit.window_high;

    // ph5 is still high at the edge once the loop delay exceeds the fitted share of the period
    if (edges > 0 && !controls.launch_rst && controls.en) {
        const double period = now - edge_time.rbegin()->second;
        flags.harmonic = line_delay() > fit.harmonic_share * period;
    }
    return flags;
}

void Loop::reference_edge(double now)
{
    advance(now);
    const long k = edges++;
    if (k > 0)
        last_period = now - edge_time[k - 1];
    edge_time[k] = now;
    armed[k] = !controls.pfd_rst;

    // a b more than a period late is taken as a full period of error and its launch dropped
    if (open.count(k - 1) && open[k - 1]) {
        resolve(k - 1, now, last_period);
        flight.erase(std::remove_if(flight.begin(), flight.end(), [&](const Launch& l) { return l.index == k - 2; }),
                     flight.end());
    }

    const bool launched = arrived.count(k - 1) ||
                          std::any_of(flight.begin(), flight.end(), [&](const Launch& l) { return l.index == k - 1; });
    open[k] = launched && armed.count(k - 1) && armed[k - 1] && armed[k];
    if (open[k] && arrived.count(k - 1))
        resolve(k, now, arrived[k - 1] - now);
    else if (!open[k])
        shares.push_back(now + fit.share_delay);

    if (controls.launch_rst || !controls.en) {
        flight.clear();
        arrived.clear();
        for (auto& [edge, waiting] : open)
            waiting = false;
    } else {
        flight.push_back({k, 0.0});
    }

    // keep a few cycles of history
    while (edge_time.size() > 4)
        edge_time.erase(edge_time.begin());
    while (armed.size() > 4)
        armed.erase(armed.begin());
    while (open.size() > 4)
        open.erase(open.begin());
    while (!arrived.empty() && arrived.begin()->first < k - 2)
        arrived.erase(arrived.begin());
}

}
