#pragma once

#include "fit.hpp"

#include <deque>
#include <functional>
#include <map>
#include <vector>

namespace model {

// outputs of the control logic as the analog blocks see them
struct Controls {
    int band = 0;
    bool en = true;
    bool pump_en = true;
    bool preset = false;
    bool presethi = false;
    bool pfd_rst = false;
    bool launch_rst = false;
};

// analog flags at a reference edge, before the logic's synchronisers
struct Flags {
    bool early = false;
    bool late = false;
    bool low = false;
    bool high = false;
    bool harmonic = false;
};

struct Compare {
    long edge;    // index of the reference edge that armed the launch whose a was compared
    double time;  // end of the compare, s
    double error; // e = t_b - t_a, s
};

class Loop {
public:
    explicit Loop(const Fit& fit);

    void start(double v);
    void advance(double until);
    Flags flags(double now) const;
    void reference_edge(double now);

    double period() const { return last_period; }
    double line_delay() const;

    const Fit& fit;
    Controls controls;
    std::function<double(double)> delay_scale = [](double) { return 1.0; };
    std::function<void(const Compare&)> on_compare;

    double time = 0;
    double vs = 0, vctrl = 0, vline = 0;
    double vsense = 0; // vc_window's sense node
    std::vector<Compare> compares;

private:
    struct Launch {
        long index;
        double progress; // share of the loop delay travelled
    };

    // a launch waiting for the b of the launch before it
    struct Waiting {
        long edge;
        double ta;
    };

    void step(double dt);
    void launch(double ta);
    void arrive(long index, double tb);
    void resolve(long edge, double tc, double error);
    void empty_line();
    bool line_busy() const;
    double ph5_fall_share(double v) const;
    void hold_range(double& v) const { v = std::clamp(v, fit.vmin, fit.vmax); }

    std::deque<Launch> flight;
    std::map<long, double> arrived;
    std::map<long, Waiting> waiting;
    std::map<long, double> edge_time;
    long edges = 0;
    long launches = 0;
    bool in_line = false;          // the last launch is in flight or its b has arrived
    bool last_detector_on = false; // the detector was out of reset at the last launch
    bool armed = false;            // a reference edge has armed the next launch
    long armed_edge = 0;
    std::vector<double> shares;
    double last_period = 0;
    double step_limit;
};

}
