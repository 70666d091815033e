#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns[0] is time in seconds
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.at(0); }
    const std::vector<double>& column(const std::string& name) const;
};

Table read_table(const std::string& path);
Table parse_table(std::istream& in, const std::string& source);

struct Edge {
    double time;
    bool rising;
};

// a crossing of the threshold becomes an edge only once the signal has gone on
// past the far side of the hysteresis band, so a wiggle at mid-rail counts once
std::vector<Edge> find_edges(const std::vector<double>& time, const std::vector<double>& value,
                             double threshold, double hysteresis);
std::vector<double> edge_times(const std::vector<Edge>& edges, bool rising);

// CMOS edges at vdd/2 with a band of vdd/10 either side
std::vector<Edge> logic_edges(const std::vector<double>& time, const std::vector<double>& value,
                              double vdd);

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at);

// plain number or one with a spice scale suffix (f p n u m k)
double parse_number(const std::string& text);

}
