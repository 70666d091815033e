#pragma once

#include "fit.hpp"

#include <string>
#include <vector>

namespace model {

// -3 dB frequency of the sampled first-order loop as a share of the reference
double bandwidth_ratio(double beta);

// loop gain of one cycle, with the stronger of the two pump currents
double beta_at(const Fit& fit, int band, double v);

struct LockPoint {
    int band;
    double vctrl;  // V
    double beta;
    double kd;     // s/V
};

// D(band, v) = T + pump offset inside the control range
LockPoint lock_point(const Fit& fit, double fref, int band);
bool has_lock_point(const Fit& fit, double fref, int band);

// the band whose lock point lies nearest the middle of the control range
int preset_band(const Fit& fit, double fref);

struct Spread {
    double beta_min, beta_max, bw_ratio_max;
    int worst_band;
    double worst_vctrl;
};

// every band at both ends of the control range
Spread loop_spread(const Fit& fit);

// index of the largest or smallest value, the first one on a tie
std::size_t worst_index(const std::vector<double>& values, bool largest = true);

// e at each compare after the reference phase moves later by step at cycle 0, from lock
std::vector<double> step_response(const Fit& fit, double fref, int band, double step, int cycles);

// e at each compare from a start whose loop delay is off the lock point by offset
std::vector<double> offset_response(const Fit& fit, double fref, int band, double offset, int cycles);

// cycles after which a line 100 ps short stays within 0.5 ps of lock
int settle_cycles(const Fit& fit, double fref, int band);

// |G(f)|^2 of a noise shape through the loop
double shape_gain(Noise::Shape shape, double beta, double f, double fref);

double timing_psd(const Noise& noise, double f);

// rms timing jitter of one source from f_low to f_high, s
double integrated_jitter(const Noise& noise, double beta, double fref, double f_low, double f_high);

// single-sideband phase noise of the output at ten times fref, dBc/Hz
double phase_noise(const Noise& noise, double beta, double f, double fref);

struct SourceJitter {
    std::string name;
    double rms;  // s
};

struct JitterBudget {
    LockPoint lock;
    std::vector<SourceJitter> sources;
    double total;  // s, root sum of squares
};

// every noise record through the loop at the preset band's lock point; a fit without noise
// records is refused, a reduced fit is taken at its own band
JitterBudget random_jitter(const Fit& fit, double fref, double f_low, double f_high);

struct FitChange {
    double delay_pct, pump_pct, cap_pct, reset_path_pct, share_pct, preset_pct, window_pct;
    double worst_pct() const;
};

FitChange compare_fits(const Fit& fresh, const Fit& committed);

}
