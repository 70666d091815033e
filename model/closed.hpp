#pragma once

#include "fit.hpp"
#include "loop.hpp"

#include <limits>
#include <memory>
#include <vector>

namespace model {

constexpr double never = std::numeric_limits<double>::infinity();

struct Scenario {
    double fref = 80e6;
    double end = 20e-6;     // run length after reset release, s
    int start_band = -1;    // written to start_band after reset when set
    int force_band = -1;    // written to band_override, with force, when set
    double override_at = never; // override_band written to band_override, with force, from here
    int override_band = 0;
    double release_at = never;  // force cleared from here
    double change_at = never;
    double fref_after = 0;
    double change_for = never; // the reference returns to fref after this long
    double skip_at = never;    // the first edge from here is missing
    double late_at = never;    // the first edge from here comes late_by late, the rest on time
    double late_by = 0;
    double stop_at = never;  // reference stopped from here
    double stop_for = 0;
    double drift_at = never; // line delay grows from here by drift_rate a second
    double drift_rate = 0;
    double drift_until = never;
    double start_vctrl = 0;  // filter nodes at power-up
    bool stop_at_lock = false;
};

// one reference edge, after the logic has been clocked
struct Sample {
    double time;
    int band;
    bool lock, cal_fail, preset, presethi, pump_en, lost;
    bool early, late, harmonic; // flags at this edge, before the synchronisers
    double vctrl, error;
    int status;
};

// a change of the band output at a reference edge
struct Move {
    int from, to;
};

struct Run {
    std::vector<Sample> trace;
    std::vector<Move> moves;
    int unguarded_moves = 0;      // band moves without preset asserted on both sides of the edge
    int short_presets = 0;        // band moves that preset did not outlast by the preset hold
    double lock_time = never;     // first lock after reset release, s
    std::vector<double> lost_at;  // times at which the monitor raised lost
    std::vector<double> dropped;  // times at which lock fell, between edges included
};

// the Verilated control logic, clocked by the model's reference edges
class Logic {
public:
    Logic();
    ~Logic();

    void reset();
    void release();
    void write(int address, int data) { writes.push_back({address, data}); }
    Controls clock(const Flags& flags, bool lost);
    Controls lose(bool lost);
    int read(int address);
    bool lock() const;
    bool cal_fail() const;

    // the code of phase 1 to 10, which the loop itself does not model
    int trim_rise(int phase) const;
    int trim_fall(int phase) const;

private:
    Controls outputs() const;

    struct Write {
        int address, data;
    };
    struct Model;
    std::unique_ptr<Model> top;
    std::vector<Write> writes;
};

Run run_closed(const Fit& fit, const Scenario& scenario);

}
