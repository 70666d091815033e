#pragma once

#include "wave.hpp"

#include <cstddef>
#include <istream>
#include <string>
#include <utility>
#include <vector>

namespace meas {

// consecutive reference rising edges (start, end) with from <= start and end <= to
std::vector<std::pair<double, double>> whole_cycles(const std::vector<double>& reference,
                                                    double from, double to);

struct LockCycle {
    double time;      // b edge, s
    double error_ps;  // b edge less the nearest a edge
};

struct Lock {
    std::vector<LockCycle> cycles;
    double error_ps;  // largest |error| over the hold cycles
    double drift_ps;  // max less min error over the hold cycles
};

Lock lock_error(const std::vector<double>& a_rising, const std::vector<double>& b_rising,
                std::size_t hold);

struct Term {
    std::vector<double> value;  // V
    double weight;              // ps/V
};

double ripple_pp_ps(const std::vector<double>& time, const std::vector<Term>& terms,
                    const std::vector<double>& reference, double from, double to);

struct Phases {
    std::size_t cycles;
    double stage_gap_ps;
    double seam_error_ps;
    double launch_gap_ps;
    double spacing_error_ps;
};

// a phase taken from two outputs: its rising edges are the true output's rising edges and its
// falling edges are the complement's rising edges, for converters whose falling edges are slow
std::vector<Edge> paired_edges(const std::vector<Edge>& true_output, const std::vector<Edge>& complement);

// mean stage gap of one launch: the first rising edge of each phase at or after from, and the
// first falling edge of each phase after its rising one, 18 gaps in all
double launch_stage_gap_ps(const std::vector<std::vector<Edge>>& phases,
                           const std::vector<std::string>& names, double from);

Phases phase_spacing(const std::vector<std::vector<Edge>>& phases,
                     const std::vector<std::string>& names, double from, double to);

// the twenty edges of each whole cycle of the first phase inside [from, to]: every phase's rising
// edge in line order, then every falling edge
std::vector<std::vector<double>> line_cycles(const std::vector<std::vector<Edge>>& phases,
                                             const std::vector<std::string>& names, double from, double to);

// the twenty stage gaps of one cycle of line_cycles, ps: the rising and then the falling gap of
// each phase stage, in line order
std::vector<double> cycle_gaps_ps(const std::vector<double>& edges);

// largest deviation of a stage gap from the mean gap at a target loop delay, each gap taken
// linearly in the loop delay between two runs of the same line at two control voltages
struct Spacing {
    double spacing_error_ps;
    double stage_gap_ps;
    double weight;  // share of run b in the mix, 0 at run a's delay and 1 at run b's
};
Spacing interpolated_spacing(const std::vector<double>& gaps_a, double delay_a_ps,
                             const std::vector<double>& gaps_b, double delay_b_ps, double target_ps);

// one slope for the rising and the falling wave, each given as its edges' places from its own
// leading edge (index 0) in ps, that makes the largest move j * slope - place_j least
struct Slope {
    double slope_ps;
    double largest_move_ps;
};
Slope common_slope(const std::vector<double>& rising_ps, const std::vector<double>& falling_ps);

struct TrimScale {
    int mid;
    int top;
    double step_ps;  // added delay a code
};

// trim codes of every phase after the leading one, from two line cycles of line_cycles at two loop
// delays, mixed at the target delay as in interpolated_spacing
struct Trim {
    Spacing untrimmed;
    double slope_ps;
    double largest_move_ps;
    double residual_ps;        // largest gap deviation with the clamped codes and an ideal step
    std::vector<int> codes;    // rising phases in line order, then falling phases
    int code_low;
    int code_high;
    int largest_offset;        // largest |code - mid| before the clamp
    std::size_t clipped;
};
Trim trim_codes(const std::vector<double>& cycle_a, double delay_a_ps, const std::vector<double>& cycle_b,
                double delay_b_ps, double target_ps, const TrimScale& scale);

struct Modulation {
    std::size_t cycles;
    double pp_ps;      // peak-to-peak edge displacement over every cycle and edge
    double offset_ps;  // mean gap shift between the two runs, removed cycle by cycle
};

// edge displacement of a line in lock against the same line with its bias held, from the cycles
// of line_cycles; the held cycles are averaged
Modulation delay_modulation(const std::vector<std::vector<double>>& locked,
                            const std::vector<std::vector<double>>& held);

double power_mw(const std::vector<double>& time, const std::vector<double>& current,
                const std::vector<double>& reference, double vdd, double from, double to);

// ten output cycles in one reference period of 20 stage delays and the launcher's reset path
double fout_mhz(double d_ps, double r_ps);

// one launch through the open loop: the first rising a at or after from, to the next rising b
double loop_delay_ps(const std::vector<double>& a_rising, const std::vector<double>& b_rising,
                     double from);

// time average of a waveform over [from, to]
double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// loop delay 20 d + r of a band at both ends of the control range, fastest band first
struct BandSpan {
    double fast_ps;
    double slow_ps;
};

struct Range {
    double fout_min_mhz;
    double fout_max_mhz;
    double overlap_min_pct;  // of the narrower band's span, least over adjacent pairs
};

Range band_range(const std::vector<BandSpan>& bands);
std::vector<BandSpan> read_bands(std::istream& in, const std::string& source);

}
