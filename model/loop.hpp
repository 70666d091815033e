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
    long edge;    // index of the reference edge whose a was compared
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
    std::vector<Compare> compares;

private:
    struct Launch {
        long index;
        double progress;
    };

    void step(double dt);
    void arrive(long launch, double tb);
    void resolve(long edge, double tc, double error);
    void hold_range(double& v) const { v = std::clamp(v, fit.vmin, fit.vmax); }

    std::deque<Launch> flight;
    std::map<long, double> arrived;
    std::map<long, double> edge_time;
    std::map<long, bool> armed;
    std::map<long, bool> open;
    std::vector<double> shares;
    long edges = 0;
    double last_period = 0;
    double step_limit;
};

}
