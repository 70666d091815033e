#include "fit.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

std::size_t segment(const std::vector<double>& x, double v)
{
    const auto upper = std::upper_bound(x.begin(), x.end(), v);
    const std::size_t i = upper - x.begin();
    return std::clamp<std::size_t>(i, 1, x.size() - 1) - 1;
}

struct Row {
    double vctrl;
    std::vector<double> values;
};

std::vector<Row> sorted(std::vector<Row> rows)
{
    std::sort(rows.begin(), rows.end(), [](const Row& a, const Row& b) { return a.vctrl < b.vctrl; });
    return rows;
}

// log of the value on segment i, and its slope
double spline_log(const Curve& curve, std::size_t i, double v, double* slope)
{
    const double h = curve.vctrl[i + 1] - curve.vctrl[i];
    const double a = (curve.vctrl[i + 1] - v) / h, b = (v - curve.vctrl[i]) / h;
    const double y0 = std::log(curve.value[i]), y1 = std::log(curve.value[i + 1]);
    const double m0 = curve.curvature[i], m1 = curve.curvature[i + 1];
    if (slope)
        *slope = (y1 - y0) / h - (3 * a * a - 1) * h * m0 / 6 + (3 * b * b - 1) * h * m1 / 6;
    return a * y0 + b * y1 + ((a * a * a - a) * m0 + (b * b * b - b) * m1) * h * h / 6;
}

}

// The second derivatives solve the usual continuity rows, and the third derivative is continuous at
// the second and the second-last point (not-a-knot), so four points give one cubic.
void Curve::prepare()
{
    curvature.clear();
    if (form == Form::linear)
        return;
    const std::size_t n = vctrl.size();
    if (n < 4)
        throw Error("a log spline needs at least 4 points, has " + std::to_string(n));
    std::vector<double> h(n - 1), s(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i) {
        h[i] = vctrl[i + 1] - vctrl[i];
        s[i] = (std::log(value[i + 1]) - std::log(value[i])) / h[i];
    }

    std::vector<std::vector<double>> rows(n, std::vector<double>(n + 1, 0));
    rows[0][0] = h[1];
    rows[0][1] = -(h[0] + h[1]);
    rows[0][2] = h[0];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        rows[i][i - 1] = h[i - 1];
        rows[i][i] = 2 * (h[i - 1] + h[i]);
        rows[i][i + 1] = h[i];
        rows[i][n] = 6 * (s[i] - s[i - 1]);
    }
    rows[n - 1][n - 3] = h[n - 2];
    rows[n - 1][n - 2] = -(h[n - 3] + h[n - 2]);
    rows[n - 1][n - 1] = h[n - 3];

    // elimination with partial pivoting
    for (std::size_t k = 0; k < n; ++k) {
        std::size_t pivot = k;
        for (std::size_t i = k + 1; i < n; ++i)
            if (std::fabs(rows[i][k]) > std::fabs(rows[pivot][k]))
                pivot = i;
        std::swap(rows[k], rows[pivot]);
        if (rows[k][k] == 0)
            throw Error("the log spline has no solution");
        for (std::size_t i = k + 1; i < n; ++i) {
            const double factor = rows[i][k] / rows[k][k];
            for (std::size_t j = k; j <= n; ++j)
                rows[i][j] -= factor * rows[k][j];
        }
    }
    curvature.assign(n, 0);
    for (std::size_t k = n; k-- > 0;) {
        double sum = rows[k][n];
        for (std::size_t j = k + 1; j < n; ++j)
            sum -= rows[k][j] * curvature[j];
        curvature[k] = sum / rows[k][k];
    }
}

double Curve::at(double v) const
{
    if (v <= vctrl.front())
        return value.front();
    if (v >= vctrl.back())
        return value.back();
    const std::size_t i = segment(vctrl, v);
    if (form == Form::log_spline)
        return std::exp(spline_log(*this, i, v, nullptr));
    const double share = (v - vctrl[i]) / (vctrl[i + 1] - vctrl[i]);
    return value[i] + share * (value[i + 1] - value[i]);
}

// the end segments carry on to the range ends, so a slope at the edge of the table is the table end's
double Curve::slope(double v) const
{
    const std::size_t i = segment(vctrl, v);
    if (form == Form::log_spline) {
        double log_slope = 0;
        const double y = spline_log(*this, i, std::clamp(v, vctrl.front(), vctrl.back()), &log_slope);
        return std::exp(y) * log_slope;
    }
    return (value[i + 1] - value[i]) / (vctrl[i + 1] - vctrl[i]);
}

double parse_number(const std::string& text)
{
    if (text.empty())
        throw Error("empty number");
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(start, &end);
    if (end != start + text.size() || errno == ERANGE || !std::isfinite(value) ||
        text.find_first_of("xXpP") != std::string::npos || text.find("nan") != std::string::npos ||
        text.find("inf") != std::string::npos)
        throw Error("'" + text + "' is not a number");
    return value;
}

const char* shape_name(Noise::Shape shape)
{
    switch (shape) {
    case Noise::Shape::direct:
        return "direct";
    case Noise::Shape::line:
        return "line";
    case Noise::Shape::control:
        return "control";
    }
    return "?";
}

Fit parse_fit(std::istream& in, const std::string& source)
{
    Fit fit;
    std::set<std::string> seen;
    std::array<std::vector<Row>, bands> delay_rows, pump_rows;
    std::array<int, bands> reset_rows{}, cap_rows{}, preset_rows{};
    std::set<std::string> noise_names;
    Curve::Form delay_form = Curve::Form::linear;

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields.front()[0] == '#')
            continue;

        const std::string record = fields.front();
        fields.erase(fields.begin());
        auto expect = [&](std::size_t count) {
            if (fields.size() != count)
                throw Error(where + record + " takes " + std::to_string(count) + " fields, got " +
                            std::to_string(fields.size()));
        };
        auto value = [&](std::size_t i) {
            try {
                return parse_number(fields.at(i));
            } catch (const Error& error) {
                throw Error(where + record + ": " + error.what());
            }
        };
        auto positive = [&](std::size_t i) {
            const double v = value(i);
            if (!(v > 0))
                throw Error(where + record + ": " + fields[i] + " must be positive");
            return v;
        };
        auto band = [&]() {
            const double v = value(0);
            if (v != std::floor(v) || v < 0 || v >= bands)
                throw Error(where + record + ": band " + fields[0] + " is not 0 to 7");
            return static_cast<int>(v);
        };
        auto band_once = [&](std::array<int, bands>& rows) {
            const int b = band();
            if (rows[b]++)
                throw Error(where + record + " of band " + fields[0] + " is repeated");
            return b;
        };
        auto once = [&]() {
            if (!seen.insert(record).second)
                throw Error(where + record + " is repeated");
        };

        if (record == "corner") {
            once();
            expect(1);
            fit.corner = fields[0];
        } else if (record == "vdd") {
            once();
            expect(1);
            fit.vdd = positive(0);
        } else if (record == "range") {
            once();
            expect(2);
            fit.vmin = value(0);
            fit.vmax = value(1);
            if (!(fit.vmin < fit.vmax))
                throw Error(where + "range must run from low to high");
        } else if (record == "cap") {
            seen.insert(record);
            expect(3);
            const int b = band_once(cap_rows);
            fit.cs[b] = positive(1);
            fit.cp[b] = positive(2);
        } else if (record == "preset_settle") {
            seen.insert(record);
            expect(2);
            fit.preset_tau[band_once(preset_rows)] = positive(1);
        } else if (record == "delay") {
            seen.insert(record);
            expect(3);
            const int b = band();
            delay_rows[b].push_back({value(1), {positive(2)}});
        } else if (record == "reset_path") {
            seen.insert(record);
            expect(2);
            fit.reset_path[band_once(reset_rows)] = value(1);
        } else if (record == "pump") {
            seen.insert(record);
            expect(4);
            const int b = band();
            pump_rows[b].push_back({value(1), {positive(2), positive(3)}});
        } else if (record == "pump_offset") {
            once();
            expect(1);
            fit.pump_offset = value(0);
        } else if (record == "share") {
            once();
            expect(2);
            fit.share_delay = value(0);
            fit.share_width = positive(1);
            if (fit.share_delay < 0)
                throw Error(where + "share delay must not be negative");
        } else if (record == "replica") {
            once();
            expect(1);
            fit.replica_tau = value(0);
            if (fit.replica_tau < 0)
                throw Error(where + "replica time constant must not be negative");
        } else if (record == "window") {
            once();
            expect(2);
            fit.window_low = value(0);
            fit.window_high = value(1);
            if (!(fit.window_low < fit.window_high))
                throw Error(where + "window must run from low to high");
        } else if (record == "lock_window") {
            once();
            expect(1);
            fit.lock_window = positive(0);
        } else if (record == "harmonic") {
            once();
            expect(1);
            fit.harmonic_share = positive(0);
        } else if (record == "monitor") {
            once();
            expect(1);
            fit.monitor_lost = positive(0);
        } else if (record == "delay_form") {
            once();
            expect(1);
            if (fields[0] == "linear")
                delay_form = Curve::Form::linear;
            else if (fields[0] == "log_spline")
                delay_form = Curve::Form::log_spline;
            else
                throw Error(where + "delay form " + fields[0] + " is not linear or log_spline");
        } else if (record == "loop_band") {
            once();
            expect(1);
            fit.loop_band = band();
        } else if (record == "preset") {
            once();
            expect(2);
            fit.preset_low = value(0);
            fit.preset_high = value(1);
            if (!(fit.preset_low < fit.preset_high))
                throw Error(where + "preset levels must run from low to high");
        } else if (record == "noise") {
            seen.insert(record);
            expect(4);
            Noise noise;
            noise.name = fields[0];
            if (!noise_names.insert(noise.name).second)
                throw Error(where + "noise source " + noise.name + " is repeated");
            if (fields[1] == "direct")
                noise.shape = Noise::Shape::direct;
            else if (fields[1] == "line")
                noise.shape = Noise::Shape::line;
            else if (fields[1] == "control")
                noise.shape = Noise::Shape::control;
            else
                throw Error(where + "noise shape " + fields[1] + " is not direct, line or control");
            noise.white = value(2);
            noise.flicker = value(3);
            if (noise.white < 0 || noise.flicker < 0)
                throw Error(where + "noise densities must not be negative");
            if (noise.white == 0 && noise.flicker == 0)
                throw Error(where + "noise source " + noise.name + " has neither a white nor a flicker density");
            fit.noise.push_back(noise);
        } else {
            throw Error(where + "unknown record " + record);
        }
    }

    for (const char* record : {"corner", "vdd", "range", "cap", "preset_settle", "delay", "reset_path", "pump",
                               "pump_offset", "share", "replica"})
        if (!seen.count(record))
            throw Error(source + ": no " + record + " record");
    if (fit.loop_band < 0)
        for (const char* record : {"window", "lock_window", "harmonic", "monitor"})
            if (!seen.count(record))
                throw Error(source + ": no " + record + " record");

    if (!seen.count("preset")) {
        fit.preset_low = fit.vmin;
        fit.preset_high = fit.vmax;
    }

    // the filter is in every fit, band by band, since the logic may preset any band
    for (int b = 0; b < bands; ++b) {
        if (!cap_rows[b])
            throw Error(source + ": band " + std::to_string(b) + ": no cap");
        if (!preset_rows[b])
            throw Error(source + ": band " + std::to_string(b) + ": no preset_settle");
    }

    // tables, band by band
    constexpr double slack = 1e-6;
    const std::size_t least = delay_form == Curve::Form::log_spline ? 4 : 6;
    for (int b = 0; b < bands; ++b) {
        const std::string label = source + ": band " + std::to_string(b) + ": ";
        if (!fit.holds(b)) {
            if (!delay_rows[b].empty() || !pump_rows[b].empty() || reset_rows[b])
                throw Error(label + "a loop fit holds band " + std::to_string(fit.loop_band) + " alone");
            continue;
        }
        const auto rows = sorted(delay_rows[b]);
        if (rows.size() < least)
            throw Error(label + "delay needs at least " + std::to_string(least) + " points, has " +
                        std::to_string(rows.size()));
        if (rows.front().vctrl > fit.vmin + slack || rows.back().vctrl < fit.vmax - slack)
            throw Error(label + "delay points do not span the control range");
        for (std::size_t i = 0; i < rows.size(); ++i) {
            if (i && !(rows[i].vctrl > rows[i - 1].vctrl))
                throw Error(label + "delay has two points at one vctrl");
            if (i && !(rows[i].values[0] > rows[i - 1].values[0]))
                throw Error(label + "delay does not grow with vctrl");
            fit.delay[b].vctrl.push_back(rows[i].vctrl);
            fit.delay[b].value.push_back(rows[i].values[0]);
        }
        fit.delay[b].form = delay_form;
        fit.delay[b].prepare();

        // the spline can bend down between its points, which the loop model must never see
        for (std::size_t i = 0; i + 1 < rows.size(); ++i)
            for (int k = 0; k <= 16; ++k) {
                const double v = rows[i].vctrl + (rows[i + 1].vctrl - rows[i].vctrl) * k / 16;
                if (!(fit.delay[b].slope(v) > 0))
                    throw Error(label + "the delay interpolation does not grow with vctrl at " + std::to_string(v) +
                                " V");
            }

        if (!reset_rows[b])
            throw Error(label + "no reset_path");

        const auto pumps = sorted(pump_rows[b]);
        if (pumps.size() < 3)
            throw Error(label + "pump needs at least 3 points, has " + std::to_string(pumps.size()));
        for (std::size_t i = 0; i < pumps.size(); ++i) {
            if (i && !(pumps[i].vctrl > pumps[i - 1].vctrl))
                throw Error(label + "pump has two points at one vctrl");
            for (Curve* curve : {&fit.pump_up[b], &fit.pump_down[b]})
                curve->vctrl.push_back(pumps[i].vctrl);
            fit.pump_up[b].value.push_back(pumps[i].values[0]);
            fit.pump_down[b].value.push_back(pumps[i].values[1]);
        }
    }
    return fit;
}

void need_full(const Fit& fit, const std::string& use)
{
    if (fit.loop_band >= 0)
        throw Error(use + ": a full fit is needed, and this one holds band " + std::to_string(fit.loop_band) + " alone");
}

Fit read_fit(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("cannot read fit " + path);
    return parse_fit(in, path);
}

}
