#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <string_view>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string_view> split(std::string_view line)
{
    const auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r'; };
    std::vector<std::string_view> fields;
    std::size_t i = 0;
    while (true) {
        while (i < line.size() && blank(line[i]))
            ++i;
        if (i == line.size())
            return fields;
        const std::size_t start = i;
        while (i < line.size() && !blank(line[i]))
            ++i;
        fields.push_back(line.substr(start, i - start));
    }
}

bool to_double(std::string_view text, double& value)
{
    const char* begin = text.data();
    const char* end = begin + text.size();
    auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && std::isfinite(value);
}

}

const std::vector<double>& Table::column(const std::string& name) const
{
    // a node voltage is found with or without v(), since wrdata keeps the form it was asked for
    const std::string key = lower(name);
    for (const std::string& form : {key, "v(" + key + ")"})
        for (std::size_t i = 0; i < names.size(); ++i)
            if (lower(names[i]) == form)
                return columns[i];
    throw Error("no column '" + name + "'");
}

Table parse_table(std::istream& in, const std::string& source)
{
    Table table;
    std::string line;
    std::size_t number = 0;

    while (table.names.empty() && std::getline(in, line)) {
        ++number;
        for (std::string_view name : split(line))
            table.names.emplace_back(name);
    }
    if (table.names.empty())
        throw Error(source + ": empty file");
    if (lower(table.names[0]) != "time")
        throw Error(source + ":" + std::to_string(number) +
                    ": header must start with 'time' (write with set wr_vecnames)");
    for (std::size_t i = 1; i < table.names.size(); ++i)
        if (lower(table.names[i]) == "time")
            throw Error(source + ":" + std::to_string(number) +
                        ": time column repeated (write with set wr_singlescale)");
    table.columns.resize(table.names.size());

    while (std::getline(in, line)) {
        ++number;
        const std::vector<std::string_view> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        if (fields.size() != table.names.size())
            throw Error(where + std::to_string(fields.size()) + " fields, header has " +
                        std::to_string(table.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!to_double(fields[i], value))
                throw Error(where + "'" + std::string(fields[i]) + "' is not a number");
            table.columns[i].push_back(value);
        }
        const std::vector<double>& time = table.columns[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where + "time " + std::string(fields[0]) + " does not increase");
    }
    if (table.columns[0].empty())
        throw Error(source + ": no data rows");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    return parse_table(in, path);
}

std::vector<Edge> find_edges(const std::vector<double>& time, const std::vector<double>& value,
                             double threshold, double hysteresis)
{
    const double low = threshold - hysteresis;
    const double high = threshold + hysteresis;
    std::vector<Edge> edges;
    int state = 0;
    double up = 0, down = 0;

    for (std::size_t i = 0; i < value.size(); ++i) {
        if (i > 0) {
            const double v0 = value[i - 1], v1 = value[i];
            const bool rising = v0 < threshold && v1 >= threshold;
            const bool falling = v0 >= threshold && v1 < threshold;
            if (rising || falling) {
                const double t = time[i - 1] + (threshold - v0) * (time[i] - time[i - 1]) / (v1 - v0);
                (rising ? up : down) = t;
            }
        }
        if (value[i] < low) {
            if (state > 0)
                edges.push_back({down, false});
            state = -1;
        } else if (value[i] > high) {
            if (state < 0)
                edges.push_back({up, true});
            state = 1;
        }
    }
    return edges;
}

std::vector<double> edge_times(const std::vector<Edge>& edges, bool rising)
{
    std::vector<double> times;
    for (const Edge& edge : edges)
        if (edge.rising == rising)
            times.push_back(edge.time);
    return times;
}

std::vector<Edge> logic_edges(const std::vector<double>& time, const std::vector<double>& value,
                              double vdd)
{
    return find_edges(time, value, vdd / 2, vdd / 10);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (at <= time.front())
        return value.front();
    if (at >= time.back())
        return value.back();
    const std::size_t i = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    const double share = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

double parse_number(const std::string& text)
{
    static const std::string suffixes = "fpnumk";
    static const double scales[] = {1e-15, 1e-12, 1e-9, 1e-6, 1e-3, 1e3};
    double value;
    if (to_double(text, value))
        return value;
    if (text.size() > 1) {
        const std::size_t at = suffixes.find(static_cast<char>(std::tolower(text.back())));
        if (at != std::string::npos && to_double(text.substr(0, text.size() - 1), value))
            return value * scales[at];
    }
    throw Error("'" + text + "' is not a number");
}

}
