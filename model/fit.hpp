#pragma once

#include <array>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int bands = 8;

// piecewise linear in vctrl, or a not-a-knot cubic spline of the log of the value; held at the end
// values outside the table, with the slope of the table's end
struct Curve {
    enum class Form { linear, log_spline };

    std::vector<double> vctrl, value;
    Form form = Form::linear;
    std::vector<double> curvature;  // second derivative of the log at each point, log_spline only

    // call once the points are in, sorted by vctrl
    void prepare();
    double at(double v) const;
    double slope(double v) const;
};

struct Noise {
    enum class Shape { direct, line, control };

    std::string name;
    Shape shape;
    double white;    // s^2/Hz
    double flicker;  // s^2
};

struct Fit {
    std::string corner;
    double vdd = 0;
    double vmin = 0, vmax = 0;
    // sampling and main capacitance and the preset's time constant, one of each a band
    std::array<double, bands> cs{}, cp{};
    std::array<double, bands> preset_tau{};
    std::array<Curve, bands> delay;
    std::array<double, bands> reset_path{};
    std::array<Curve, bands> pump_up, pump_down;
    double pump_offset = 0;
    double share_delay = 0, share_width = 0;
    double replica_tau = 0;
    double window_low = 0, window_high = 0;
    double lock_window = 0;
    double harmonic_share = 0;
    double monitor_lost = 0;
    std::vector<Noise> noise;

    // preset levels, the range ends unless the fit gives the filter's own
    double preset_low = 0, preset_high = 0;

    // the reduced fit of the loop and jitter benches holds one band and no logic records; -1 for a
    // full fit. Noise records are optional in both.
    int loop_band = -1;
    bool holds(int band) const { return loop_band < 0 || band == loop_band; }

    double loop_delay(int band, double v) const { return delay.at(band).at(v); }
    double kd(int band, double v) const { return delay.at(band).slope(v); }
};

Fit read_fit(const std::string& path);

// refuses a reduced fit where every band or the logic's records are needed
void need_full(const Fit& fit, const std::string& use);
Fit parse_fit(std::istream& in, const std::string& source);

// strict decimal or exponent form, finite, the whole word
double parse_number(const std::string& text);

const char* shape_name(Noise::Shape shape);

}
