#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace meas {

namespace {

constexpr double to_ps = 1e12;

std::string ns_text(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", time * 1e9);
    return text;
}

// samples strictly inside (start, end) with the interpolated values at both ends
std::vector<std::pair<double, double>> slice(const std::vector<double>& time,
                                             const std::vector<double>& value,
                                             double start, double end)
{
    std::vector<std::pair<double, double>> points{{start, interpolate(time, value, start)}};
    for (auto it = std::upper_bound(time.begin(), time.end(), start); it != time.end() && *it < end; ++it)
        points.emplace_back(*it, value[it - time.begin()]);
    points.emplace_back(end, interpolate(time, value, end));
    return points;
}

}

std::vector<std::pair<double, double>> whole_cycles(const std::vector<double>& reference,
                                                    double from, double to)
{
    std::vector<std::pair<double, double>> cycles;
    for (std::size_t i = 0; i + 1 < reference.size(); ++i)
        if (reference[i] >= from && reference[i + 1] <= to)
            cycles.emplace_back(reference[i], reference[i + 1]);
    return cycles;
}

Lock lock_error(const std::vector<double>& a_rising, const std::vector<double>& b_rising,
                std::size_t hold)
{
    if (hold == 0)
        throw Error("lock: hold must be at least one cycle");
    if (a_rising.size() < 2)
        throw Error("lock: fewer than two a edges");

    // past either end of the a edges the nearest one can be a whole period away,
    // so such a b edge is paired only within half a period
    Lock lock{{}, 0, 0};
    for (double b : b_rising) {
        const auto after = std::lower_bound(a_rising.begin(), a_rising.end(), b);
        double a;
        if (after == a_rising.begin()) {
            a = a_rising[0];
            if (a - b > (a_rising[1] - a_rising[0]) / 2)
                continue;
        } else if (after == a_rising.end()) {
            a = a_rising.back();
            if (b - a > (a - a_rising[a_rising.size() - 2]) / 2)
                continue;
        } else {
            a = (b - *(after - 1) < *after - b) ? *(after - 1) : *after;
        }
        lock.cycles.push_back({b, (b - a) * to_ps});
    }
    if (lock.cycles.size() < hold)
        throw Error("lock: " + std::to_string(lock.cycles.size()) + " paired cycles, hold needs " +
                    std::to_string(hold));

    double low = lock.cycles.back().error_ps, high = low;
    for (std::size_t i = lock.cycles.size() - hold; i < lock.cycles.size(); ++i) {
        low = std::min(low, lock.cycles[i].error_ps);
        high = std::max(high, lock.cycles[i].error_ps);
    }
    lock.error_ps = std::max(std::fabs(low), std::fabs(high));
    lock.drift_ps = high - low;
    return lock;
}

double ripple_pp_ps(const std::vector<double>& time, const std::vector<Term>& terms,
                    const std::vector<double>& reference, double from, double to)
{
    const auto cycles = whole_cycles(reference, from, to);
    if (cycles.empty())
        throw Error("ripple: no whole reference cycle in the window");
    if (terms.empty())
        throw Error("ripple: no wave to weigh");

    std::vector<double> value(time.size(), 0.0);
    for (const Term& term : terms) {
        if (term.value.size() != time.size())
            throw Error("ripple: a wave is not on the time axis");
        for (std::size_t i = 0; i < value.size(); ++i)
            value[i] += term.weight * term.value[i];
    }

    double worst = 0;
    for (const auto& [start, end] : cycles) {
        const auto points = slice(time, value, start, end);
        const auto [low, high] = std::minmax_element(
            points.begin(), points.end(),
            [](const auto& x, const auto& y) { return x.second < y.second; });
        worst = std::max(worst, high->second - low->second);
    }
    return worst;
}

std::vector<std::vector<double>> line_cycles(const std::vector<std::vector<Edge>>& phases,
                                             const std::vector<std::string>& names, double from, double to)
{
    const std::size_t count = phases.size();
    if (count < 2 || names.size() != count)
        throw Error("phases: need at least two phases, each with a name");
    std::vector<std::vector<double>> times;
    for (bool rising : {true, false})
        for (const auto& edges : phases)
            times.push_back(edge_times(edges, rising));
    const auto cycles = whole_cycles(times[0], from, to);
    if (cycles.empty())
        throw Error("phases: no whole cycle of " + names[0] + " in the window");

    std::vector<std::vector<double>> result;
    for (const auto& [start, end] : cycles) {

        // one rising and one falling edge of every phase, in line order
        std::vector<double> order;
        for (std::size_t k = 0; k < times.size(); ++k) {
            const auto first = std::lower_bound(times[k].begin(), times[k].end(), start);
            const auto last = std::lower_bound(first, times[k].end(), end);
            if (last - first != 1)
                throw Error("phases: " + names[k % count] + " has " + std::to_string(last - first) +
                            (k < count ? " rising" : " falling") + " edges in the cycle at " +
                            ns_text(start));
            order.push_back(*first);
        }
        // each wave in line order, and each phase's falling edge after its rising one; the falling
        // wave may start before the rising one ends where a stage is slower than the launcher's
        // clearing path (a 40 MHz reference)
        const auto wrong = [&](std::size_t later, std::size_t earlier) {
            return Error("phases: edge order wrong in the cycle at " + ns_text(start) + ": " +
                         names[later % count] + (later < count ? " rising" : " falling") + " is not after " +
                         names[earlier % count] + (earlier < count ? " rising" : " falling"));
        };
        for (std::size_t k = 1; k < order.size(); ++k)
            if (k != count && !(order[k] > order[k - 1]))
                throw wrong(k, k - 1);
        for (std::size_t k = 0; k < count; ++k)
            if (!(order[count + k] > order[k]))
                throw wrong(count + k, k);
        order.push_back(end);
        result.push_back(order);
    }
    return result;
}

std::vector<double> cycle_gaps_ps(const std::vector<double>& edges)
{
    // a cycle holds every phase's rising edge, every falling edge and the closing edge
    if (edges.size() < 5 || edges.size() % 2 == 0)
        throw Error("gaps: a line cycle needs two edges of at least two phases and its end");
    const std::size_t count = edges.size() / 2;
    std::vector<double> gaps;
    for (std::size_t j = 0; j + 1 < count; ++j) {
        gaps.push_back((edges[j + 1] - edges[j]) * to_ps);
        gaps.push_back((edges[count + j + 1] - edges[count + j]) * to_ps);
    }
    return gaps;
}

Spacing interpolated_spacing(const std::vector<double>& gaps_a, double delay_a_ps,
                             const std::vector<double>& gaps_b, double delay_b_ps, double target_ps)
{
    if (gaps_a.empty() || gaps_a.size() != gaps_b.size())
        throw Error("spacing: the two runs need the same number of gaps");
    if (!(std::fabs(delay_b_ps - delay_a_ps) > 1))
        throw Error("spacing: the two runs' loop delays must differ");
    const double weight = (target_ps - delay_a_ps) / (delay_b_ps - delay_a_ps);
    std::vector<double> gaps;
    double mean = 0;
    for (std::size_t j = 0; j < gaps_a.size(); ++j) {
        gaps.push_back(gaps_a[j] + weight * (gaps_b[j] - gaps_a[j]));
        mean += gaps.back() / gaps_a.size();
    }
    double error = 0;
    for (double gap : gaps)
        error = std::max(error, std::fabs(gap - mean));
    return {error, mean, weight};
}

Slope common_slope(const std::vector<double>& rising_ps, const std::vector<double>& falling_ps)
{
    if (rising_ps.size() < 2 || rising_ps.size() != falling_ps.size())
        throw Error("trim: both waves need the same number of edges, at least two");

    // every move is linear in the slope, so the largest |move| is convex and piecewise linear and
    // is least where a rising line of it meets a falling one. Each such crossing is tried.
    std::vector<std::pair<double, double>> points;
    for (const auto* wave : {&rising_ps, &falling_ps})
        for (std::size_t j = 1; j < wave->size(); ++j)
            points.emplace_back(static_cast<double>(j), (*wave)[j]);
    const auto largest_move = [&](double slope) {
        double move = 0;
        for (const auto& [stage, place] : points)
            move = std::max(move, std::fabs(stage * slope - place));
        return move;
    };

    Slope best{0, HUGE_VAL};
    for (std::size_t up = 0; up < points.size(); ++up)
        for (std::size_t down = up; down < points.size(); ++down) {
            const double slope =
                (points[up].second + points[down].second) / (points[up].first + points[down].first);
            const double move = largest_move(slope);
            if (move < best.largest_move_ps)
                best = {slope, move};
        }
    return best;
}

Trim trim_codes(const std::vector<double>& cycle_a, double delay_a_ps, const std::vector<double>& cycle_b,
                double delay_b_ps, double target_ps, const TrimScale& scale)
{
    if (cycle_a.size() != cycle_b.size() || cycle_a.size() % 2 == 0)
        throw Error("trim: each run needs one line cycle with the same edges");
    const std::size_t count = cycle_a.size() / 2;
    if (count < 3)
        throw Error("trim: at least three phases are needed, the leading one and two to trim");
    if (!(scale.step_ps > 0))
        throw Error("trim: the step must be positive");
    if (scale.top < 1 || scale.mid < 0 || scale.mid > scale.top)
        throw Error("trim: the mid-code must lie between 0 and the top code");
    if (!(std::fabs(delay_b_ps - delay_a_ps) > 1))
        throw Error("trim: the two runs' loop delays must differ");

    const char* runs[] = {"a", "b"};
    const std::vector<double>* cycles[] = {&cycle_a, &cycle_b};
    for (std::size_t run = 0; run < 2; ++run)
        for (std::size_t first : {std::size_t{0}, count})
            for (std::size_t j = 1; j < count; ++j)
                if (!((*cycles[run])[first + j] > (*cycles[run])[first + j - 1]))
                    throw Error(std::string("trim: edge order wrong in run ") + runs[run] + ": " +
                                (first == 0 ? "rising" : "falling") + " edge " + std::to_string(j) +
                                " is not after edge " + std::to_string(j - 1));

    const Spacing untrimmed = interpolated_spacing(cycle_gaps_ps(cycle_a), delay_a_ps, cycle_gaps_ps(cycle_b),
                                                   delay_b_ps, target_ps);

    // each wave from its own leading edge, at the target delay
    std::vector<double> rising, falling;
    for (std::size_t j = 0; j < count; ++j) {
        const double rise_a = cycle_a[j] - cycle_a[0], rise_b = cycle_b[j] - cycle_b[0];
        const double fall_a = cycle_a[count + j] - cycle_a[count], fall_b = cycle_b[count + j] - cycle_b[count];
        rising.push_back((rise_a + untrimmed.weight * (rise_b - rise_a)) * to_ps);
        falling.push_back((fall_a + untrimmed.weight * (fall_b - fall_a)) * to_ps);
    }
    const Slope slope = common_slope(rising, falling);

    Trim trim{untrimmed, slope.slope_ps, slope.largest_move_ps, 0, {}, scale.top, 0, 0, 0};
    std::vector<double> gaps;
    for (const auto* wave : {&rising, &falling}) {
        double previous = 0;
        for (std::size_t j = 1; j < count; ++j) {
            const double offset = std::round((j * slope.slope_ps - (*wave)[j]) / scale.step_ps);

            // a step given in seconds rather than ps ends here, before the codes overflow
            if (!(std::fabs(offset) <= 1e6))
                throw Error("trim: a move of more than a million steps, the step must be in ps");
            const int code = static_cast<int>(std::clamp<double>(scale.mid + offset, 0, scale.top));
            if (code != scale.mid + offset)
                ++trim.clipped;
            trim.largest_offset = std::max(trim.largest_offset, static_cast<int>(std::fabs(offset)));
            trim.code_low = std::min(trim.code_low, code);
            trim.code_high = std::max(trim.code_high, code);
            trim.codes.push_back(code);

            const double place = (*wave)[j] + (code - scale.mid) * scale.step_ps;
            gaps.push_back(place - previous);
            previous = place;
        }
    }

    double mean = 0;
    for (double gap : gaps)
        mean += gap / gaps.size();
    for (double gap : gaps)
        trim.residual_ps = std::max(trim.residual_ps, std::fabs(gap - mean));
    return trim;
}

Phases phase_spacing(const std::vector<std::vector<Edge>>& phases,
                     const std::vector<std::string>& names, double from, double to)
{
    const auto cycles = line_cycles(phases, names, from, to);
    const std::size_t count = phases.size();

    Phases result{cycles.size(), 0, 0, 0, 0};
    for (const auto& edges : cycles) {
        const std::vector<double> gaps = cycle_gaps_ps(edges);
        double mean = 0;
        for (double gap : gaps)
            mean += gap;
        mean /= gaps.size();

        result.stage_gap_ps += mean / cycles.size();
        result.seam_error_ps =
            std::max(result.seam_error_ps, std::fabs((edges[2 * count] - edges[2 * count - 1]) * to_ps - mean));
        result.launch_gap_ps =
            std::max(result.launch_gap_ps, std::fabs((edges[count] - edges[count - 1]) * to_ps - mean));
        for (double gap : gaps)
            result.spacing_error_ps = std::max(result.spacing_error_ps, std::fabs(gap - mean));
    }
    return result;
}

Modulation delay_modulation(const std::vector<std::vector<double>>& locked,
                            const std::vector<std::vector<double>>& held)
{
    if (locked.empty() || held.empty())
        throw Error("modulation: both runs need a whole cycle");
    const std::size_t count = locked[0].size();
    if (count < 3)
        throw Error("modulation: a cycle needs at least two gaps");
    for (const auto* run : {&locked, &held})
        for (const auto& cycle : *run)
            if (cycle.size() != count)
                throw Error("modulation: the two runs do not have the same edges a cycle");

    // each edge's place in its cycle, from the first edge, in the held run
    std::vector<double> place(count - 1, 0.0);
    for (const auto& cycle : held)
        for (std::size_t j = 0; j + 1 < count; ++j)
            place[j] += (cycle[j] - cycle[0]) / held.size();

    // the closing edge is the next cycle's first, which the reference pins in both runs, so it
    // takes no part; a gap shift common to a whole cycle is a delay offset or the loop still
    // settling, not a modulation, so each cycle's mean shift over the other gaps is removed
    const std::size_t last = count - 2;
    double offset = 0, low = 0, high = 0;
    for (const auto& cycle : locked) {
        const double shift = ((cycle[last] - cycle[0]) - place[last]) / last;
        offset += shift / locked.size();
        for (std::size_t j = 0; j <= last; ++j) {
            const double displacement = (cycle[j] - cycle[0]) - place[j] - j * shift;
            low = std::min(low, displacement);
            high = std::max(high, displacement);
        }
    }
    return {locked.size(), (high - low) * to_ps, offset * to_ps};
}

std::vector<Edge> paired_edges(const std::vector<Edge>& true_output, const std::vector<Edge>& complement)
{
    std::vector<Edge> edges;
    for (const Edge& edge : true_output)
        if (edge.rising)
            edges.push_back({edge.time, true});
    for (const Edge& edge : complement)
        if (edge.rising)
            edges.push_back({edge.time, false});
    std::sort(edges.begin(), edges.end(), [](const Edge& a, const Edge& b) { return a.time < b.time; });
    return edges;
}

double launch_stage_gap_ps(const std::vector<std::vector<Edge>>& phases,
                           const std::vector<std::string>& names, double from)
{
    if (phases.size() < 2)
        throw Error("stages: at least two phases are needed");
    std::vector<double> rises, falls;
    for (std::size_t k = 0; k < phases.size(); ++k) {
        const auto& edges = phases[k];
        const auto rise = std::find_if(edges.begin(), edges.end(),
                                       [&](const Edge& e) { return e.rising && e.time >= from; });
        if (rise == edges.end())
            throw Error("stages: " + names[k] + " has no rising edge after the start");
        const auto fall = std::find_if(rise, edges.end(), [](const Edge& e) { return !e.rising; });
        if (fall == edges.end())
            throw Error("stages: " + names[k] + " has no falling edge after its rising one");
        rises.push_back(rise->time);
        falls.push_back(fall->time);
    }
    double sum = 0;
    for (std::size_t k = 0; k + 1 < phases.size(); ++k) {
        if (!(rises[k + 1] > rises[k] && falls[k + 1] > falls[k]))
            throw Error("stages: edge order wrong at " + names[k + 1]);
        sum += (rises[k + 1] - rises[k]) + (falls[k + 1] - falls[k]);
    }
    return sum / (2 * (phases.size() - 1)) * to_ps;
}

double power_mw(const std::vector<double>& time, const std::vector<double>& current,
                const std::vector<double>& reference, double vdd, double from, double to)
{
    const auto cycles = whole_cycles(reference, from, to);
    if (cycles.empty())
        throw Error("power: no whole reference cycle in the window");

    const double start = cycles.front().first, end = cycles.back().second;
    const auto points = slice(time, current, start, end);
    double charge = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        charge += 0.5 * (points[i].second + points[i - 1].second) * (points[i].first - points[i - 1].first);

    // ngspice gives a source's branch current as negative while it delivers power
    return vdd * std::fabs(charge / (end - start)) * 1e3;
}

double fout_mhz(double d_ps, double r_ps)
{
    return 10 / (20 * d_ps + r_ps) * 1e6;
}

double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(from < to) || from < time.front() || to > time.back())
        throw Error("mean: the window is not inside the run");
    const auto points = slice(time, value, from, to);
    double area = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        area += 0.5 * (points[i].second + points[i - 1].second) * (points[i].first - points[i - 1].first);
    return area / (to - from);
}

double loop_delay_ps(const std::vector<double>& a_rising, const std::vector<double>& b_rising,
                     double from)
{
    const auto a = std::lower_bound(a_rising.begin(), a_rising.end(), from);
    if (a == a_rising.end())
        throw Error("delay: no rising a after the start of the window");
    const auto b = std::upper_bound(b_rising.begin(), b_rising.end(), *a);
    if (b == b_rising.end())
        throw Error("delay: no rising b after the launch's a");
    return (*b - *a) * 1e12;
}

Range band_range(const std::vector<BandSpan>& bands)
{
    if (bands.size() < 2)
        throw Error("bands: at least two bands are needed");
    Range range{1e300, 0, 1e300};
    for (const auto& band : bands) {
        if (!(band.fast_ps > 0 && band.slow_ps > band.fast_ps))
            throw Error("bands: a band's slow end must be longer than its fast end");
        range.fout_min_mhz = std::min(range.fout_min_mhz, 1e7 / band.slow_ps);
        range.fout_max_mhz = std::max(range.fout_max_mhz, 1e7 / band.fast_ps);
    }
    for (std::size_t i = 0; i + 1 < bands.size(); ++i) {
        const double low = std::max(1e7 / bands[i].slow_ps, 1e7 / bands[i + 1].slow_ps);
        const double high = std::min(1e7 / bands[i].fast_ps, 1e7 / bands[i + 1].fast_ps);
        const double narrower = std::min(1e7 / bands[i].fast_ps - 1e7 / bands[i].slow_ps,
                                         1e7 / bands[i + 1].fast_ps - 1e7 / bands[i + 1].slow_ps);
        range.overlap_min_pct = std::min(range.overlap_min_pct, 100 * (high - low) / narrower);
    }
    return range;
}

std::vector<BandSpan> read_bands(std::istream& in, const std::string& source)
{
    std::vector<BandSpan> bands;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string band, fast, slow, extra;
        if (!(fields >> band >> fast >> slow) || (fields >> extra))
            throw Error(source + ":" + std::to_string(number) + ": want band, fast_ps, slow_ps");
        if (parse_number(band) != static_cast<double>(bands.size()))
            throw Error(source + ":" + std::to_string(number) + ": bands must run 0, 1, 2 ... in order");
        bands.push_back({parse_number(fast), parse_number(slow)});
    }
    return bands;
}

}
