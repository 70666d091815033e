#include "analysis.hpp"

#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

const double pi = std::acos(-1.0);

double denominator(double beta, double w)
{
    const double pole = 1 - beta;
    return 1 - 2 * pole * std::cos(w) + pole * pole;
}

double relative(double fresh, double committed)
{
    return std::fabs(fresh - committed) / std::fabs(committed);
}

// largest relative difference of two curves at the points of each that lie inside both
double curve_change(const Curve& fresh, const Curve& committed)
{
    const double low = std::max(fresh.vctrl.front(), committed.vctrl.front());
    const double high = std::min(fresh.vctrl.back(), committed.vctrl.back());
    double worst = 0;
    for (std::size_t i = 0; i < fresh.vctrl.size(); ++i)
        if (fresh.vctrl[i] >= low && fresh.vctrl[i] <= high)
            worst = std::max(worst, relative(fresh.value[i], committed.at(fresh.vctrl[i])));
    for (std::size_t i = 0; i < committed.vctrl.size(); ++i)
        if (committed.vctrl[i] >= low && committed.vctrl[i] <= high)
            worst = std::max(worst, relative(fresh.at(committed.vctrl[i]), committed.value[i]));
    return worst;
}

}

double bandwidth_ratio(double beta)
{
    if (!(beta > 0) || beta >= 2)
        throw Error("loop gain beta " + std::to_string(beta) + " is outside 0 to 2");
    const double c = (2 - 2 * beta - beta * beta) / (2 * (1 - beta));
    if (beta >= 1 || c <= -1)
        return 0.5;
    return std::acos(c) / (2 * pi);
}

double beta_at(const Fit& fit, int band, double v)
{
    const double current = std::max(fit.pump_up[band].at(v), fit.pump_down[band].at(v));
    return fit.kd(band, v) * current / (fit.cs[band] + fit.cp[band]);
}

bool has_lock_point(const Fit& fit, double fref, int band)
{
    const double target = 1 / fref + fit.pump_offset;
    return fit.loop_delay(band, fit.vmin) <= target && target <= fit.loop_delay(band, fit.vmax);
}

namespace {

double solve_vctrl(const Fit& fit, int band, double target)
{
    double low = fit.vmin, high = fit.vmax;
    for (int i = 0; i < 100; ++i) {
        const double middle = (low + high) / 2;
        (fit.loop_delay(band, middle) < target ? low : high) = middle;
    }
    return (low + high) / 2;
}

}

LockPoint lock_point(const Fit& fit, double fref, int band)
{
    if (band < 0 || band >= bands)
        throw Error("band " + std::to_string(band) + " is not 0 to 7");
    if (!fit.holds(band))
        throw Error("band " + std::to_string(band) + " is not in the fit");
    if (!(fref > 0))
        throw Error("the reference frequency must be positive");
    if (!has_lock_point(fit, fref, band))
        throw Error("band " + std::to_string(band) + " has no lock point at " + std::to_string(fref / 1e6) +
                    " MHz inside the control range");
    const double v = solve_vctrl(fit, band, 1 / fref + fit.pump_offset);
    return {band, v, beta_at(fit, band, v), fit.kd(band, v)};
}

int preset_band(const Fit& fit, double fref)
{
    const double middle = (fit.vmin + fit.vmax) / 2;
    int best = -1;
    double distance = 0;
    for (int band = 0; band < bands; ++band) {
        if (!fit.holds(band) || !has_lock_point(fit, fref, band))
            continue;
        const double d = std::fabs(lock_point(fit, fref, band).vctrl - middle);
        if (best < 0 || d < distance) {
            best = band;
            distance = d;
        }
    }
    if (best < 0)
        throw Error("no band locks at " + std::to_string(fref / 1e6) + " MHz");
    return best;
}

std::size_t worst_index(const std::vector<double>& values, bool largest)
{
    if (values.empty())
        throw Error("no values to pick the worst from");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (largest ? values[i] > values[worst] : values[i] < values[worst])
            worst = i;
    return worst;
}

Spread loop_spread(const Fit& fit)
{
    need_full(fit, "the loop spread");
    std::vector<double> betas, ratios;
    std::vector<std::pair<int, double>> places;
    for (int band = 0; band < bands; ++band)
        for (double v : {fit.vmin, fit.vmax}) {
            betas.push_back(beta_at(fit, band, v));
            ratios.push_back(bandwidth_ratio(betas.back()));
            places.emplace_back(band, v);
        }
    const std::size_t worst = worst_index(ratios);
    return {betas[worst_index(betas, false)], betas[worst_index(betas)], ratios[worst], places[worst].first,
            places[worst].second};
}

std::vector<double> step_response(const Fit& fit, double fref, int band, double step, int cycles)
{
    if (cycles < 1)
        throw Error("the step needs at least one cycle");
    const LockPoint lock = lock_point(fit, fref, band);
    Loop loop(fit);
    loop.controls.band = band;
    loop.start(lock.vctrl);

    const int warm = 4;
    const double period = 1 / fref;
    for (int n = 0; n < warm + cycles + 1; ++n)
        loop.reference_edge(n * period + (n >= warm ? step : 0));
    loop.advance((warm + cycles + 2) * period + step);

    std::vector<double> errors;
    for (const Compare& compare : loop.compares)
        if (compare.edge >= warm && errors.size() < static_cast<std::size_t>(cycles))
            errors.push_back(compare.error);
    if (errors.size() != static_cast<std::size_t>(cycles))
        throw Error("the step run gave " + std::to_string(errors.size()) + " compares, not " +
                    std::to_string(cycles));
    return errors;
}

std::vector<double> offset_response(const Fit& fit, double fref, int band, double offset, int cycles)
{
    if (cycles < 1)
        throw Error("the run needs at least one cycle");
    const double target = 1 / fref + fit.pump_offset + offset;
    if (!(fit.loop_delay(band, fit.vmin) <= target && target <= fit.loop_delay(band, fit.vmax)))
        throw Error("the start point lies outside the control range");
    Loop loop(fit);
    loop.controls.band = band;
    loop.start(solve_vctrl(fit, band, target));

    const double period = 1 / fref;
    for (int n = 0; n <= cycles; ++n)
        loop.reference_edge(n * period);
    loop.advance((cycles + 1.5) * period);

    std::vector<double> errors;
    for (const Compare& compare : loop.compares)
        if (errors.size() < static_cast<std::size_t>(cycles))
            errors.push_back(compare.error);
    if (errors.size() != static_cast<std::size_t>(cycles))
        throw Error("the run gave " + std::to_string(errors.size()) + " compares, not " + std::to_string(cycles));
    return errors;
}

int settle_cycles(const Fit& fit, double fref, int band)
{
    const int cycles = 4000;
    const auto errors = offset_response(fit, fref, band, -100e-12, cycles);
    int last = -1;
    for (int n = 0; n < cycles; ++n)
        if (std::fabs(errors[n] - fit.pump_offset) >= 0.5e-12)
            last = n;
    if (last > cycles / 2)
        throw Error("the loop does not settle within " + std::to_string(cycles / 2) + " cycles");
    return last + 1;
}

double shape_gain(Noise::Shape shape, double beta, double f, double fref)
{
    const double w = 2 * pi * f / fref;
    switch (shape) {
    case Noise::Shape::direct:
        return 1;
    case Noise::Shape::line:
        return (2 - 2 * std::cos(w)) / denominator(beta, w);
    case Noise::Shape::control:
        return beta * beta / denominator(beta, w);
    }
    return 0;
}

double timing_psd(const Noise& noise, double f)
{
    return noise.white + noise.flicker / f;
}

// trapezoids in log frequency, 400 a decade
double integrated_jitter(const Noise& noise, double beta, double fref, double f_low, double f_high)
{
    if (!(0 < f_low && f_low < f_high))
        throw Error("the jitter band must run from a positive low to a higher high frequency");
    const double span = std::log(f_high / f_low);
    const int steps = std::max(10, static_cast<int>(std::ceil(400 * span / std::log(10.0))));
    double sum = 0;
    for (int i = 0; i <= steps; ++i) {
        const double f = f_low * std::exp(span * i / steps);
        const double weight = (i == 0 || i == steps) ? 0.5 : 1.0;
        sum += weight * f * timing_psd(noise, f) * shape_gain(noise.shape, beta, f, fref);
    }
    return std::sqrt(sum * span / steps);
}

double phase_noise(const Noise& noise, double beta, double f, double fref)
{
    const double carrier = 10 * fref;
    const double phase = std::pow(2 * pi * carrier, 2) * timing_psd(noise, f) * shape_gain(noise.shape, beta, f, fref);
    return 10 * std::log10(phase / 2);
}

JitterBudget random_jitter(const Fit& fit, double fref, double f_low, double f_high)
{
    if (fit.noise.empty())
        throw Error("random jitter: the fit has no noise records");
    JitterBudget budget{lock_point(fit, fref, preset_band(fit, fref)), {}, 0};
    double sum = 0;
    for (const Noise& noise : fit.noise) {
        const double rms = integrated_jitter(noise, budget.lock.beta, fref, f_low, f_high);
        budget.sources.push_back({noise.name, rms});
        sum += rms * rms;
    }
    budget.total = std::sqrt(sum);
    return budget;
}

double FitChange::worst_pct() const
{
    return std::max({delay_pct, pump_pct, cap_pct, reset_path_pct, share_pct, preset_pct, window_pct});
}

FitChange compare_fits(const Fit& fresh, const Fit& committed)
{
    if (fresh.corner != committed.corner)
        throw Error("the fits are of different corners, " + fresh.corner + " and " + committed.corner);
    need_full(fresh, "a comparison of fits");
    need_full(committed, "a comparison of fits");
    FitChange change{0, 0, 0, 0, 0, 0, 0};
    for (int band = 0; band < bands; ++band) {
        change.delay_pct = std::max(change.delay_pct, curve_change(fresh.delay[band], committed.delay[band]));
        change.pump_pct = std::max({change.pump_pct, curve_change(fresh.pump_up[band], committed.pump_up[band]),
                                    curve_change(fresh.pump_down[band], committed.pump_down[band])});

        change.cap_pct = std::max({change.cap_pct, relative(fresh.cs[band], committed.cs[band]),
                                   relative(fresh.cp[band], committed.cp[band])});
        change.preset_pct = std::max(change.preset_pct, relative(fresh.preset_tau[band], committed.preset_tau[band]));

        // r can be near zero, so it is weighed against the band's fast-end loop delay
        const double fast = committed.loop_delay(band, committed.vmin);
        change.reset_path_pct = std::max(change.reset_path_pct,
                                         std::fabs(fresh.reset_path[band] - committed.reset_path[band]) / fast);
    }
    const double share_end = committed.share_delay + committed.share_width;
    change.share_pct = std::max(std::fabs(fresh.share_delay - committed.share_delay),
                                std::fabs(fresh.share_width - committed.share_width)) /
                       share_end;

    // the window's trip levels, weighed against the control range
    const double span = committed.vmax - committed.vmin;
    change.window_pct = std::max(std::fabs(fresh.window_low - committed.window_low),
                                 std::fabs(fresh.window_high - committed.window_high)) /
                        span;
    for (double* pct : {&change.delay_pct, &change.pump_pct, &change.cap_pct, &change.reset_path_pct, &change.share_pct,
                        &change.preset_pct, &change.window_pct})
        *pct *= 100;
    return change;
}

}
