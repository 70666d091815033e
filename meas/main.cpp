#include "figures.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace meas;

namespace {

const char* usage =
    "usage: yanvel-meas COMMAND ...\n"
    "  edges FILE COLUMN --vdd V [--rise|--fall] [--threshold V]\n"
    "  lock FILE --a COLUMN --b COLUMN --vdd V [--hold 16] [--to T] [--out FILE]\n"
    "  ripple FILE --ref COLUMN --vdd V --wave COLUMN:PS_PER_V [--wave ...] [--from T] [--to T]\n"
    "  phases FILE --vdd V --ph COLUMN1,...,COLUMN10 [--phb COLUMN1B,...] [--from T] [--to T]\n"
    "  spacing RUN_A RUN_B --delay-a PS --delay-b PS --target PS --vdd V --ph COLUMN1,...\n"
    "          [--phb COLUMN1B,...] --from T   (first whole cycle from T in each run)\n"
    "  trim RUN_A RUN_B --delay-a PS --delay-b PS --target PS --vdd V --ph COLUMN0,COLUMN1,...\n"
    "       --phb COLUMN0B,COLUMN1B,... --from T --step PS --mid CODE --top CODE\n"
    "       (COLUMN0 leads the line and is not trimmed)\n"
    "  modulation LOCKED HELD --vdd V --ph COLUMN1,... [--phb COLUMN1B,...] [--from T] [--to T]\n"
    "             [--held-from T] [--held-to T]\n"
    "  power FILE --vdd V --current COLUMN --ref COLUMN [--from T] [--to T]\n"
    "  fout --r PS --d PS [--d PS ...]\n"
    "  delay FILE --a COLUMN --b COLUMN --vdd V --from T\n"
    "  bands FILE   (lines: band fast_ps slow_ps)\n"
    "  stages FILE --vdd V --ph COLUMN1,... [--phb COLUMN1B,...] --from T\n"
    "  level FILE COLUMN --vdd V --at T\n"
    "  mean FILE COLUMN --from T --to T\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames.\n"
    "Times are in seconds and take spice suffixes (200n). Edge times print in seconds.\n";

struct Args {
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw Error("missing --" + name);
        if (found->second.size() > 1)
            throw Error("--" + name + " given more than once");
        return found->second.front();
    }

    double number(const std::string& name) const { return parse_number(text(name)); }

    double number(const std::string& name, double otherwise) const
    {
        return has(name) ? number(name) : otherwise;
    }
};

Args parse(int argc, char** argv, std::size_t positional, const std::set<std::string>& valued,
           const std::set<std::string>& flagged = {})
{
    Args args;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            args.positional.push_back(word);
            continue;
        }
        const std::string name = word.substr(2);
        if (flagged.count(name))
            args.flags.insert(name);
        else if (!valued.count(name))
            throw Error("unknown option " + word);
        else if (i + 1 == argc)
            throw Error(word + " needs a value");
        else
            args.options[name].push_back(argv[++i]);
    }
    if (args.positional.size() != positional)
        throw Error(std::string(argv[1]) + " takes " + std::to_string(positional) +
                    " positional argument(s), got " + std::to_string(args.positional.size()));
    return args;
}

void print(const std::string& name, double value)
{
    // a figure that rounds to zero prints without a sign
    if (std::fabs(value) < 5e-4)
        value = 0;
    std::printf("%s = %.3f\n", name.c_str(), value);
}

double vdd_of(const Args& args)
{
    const double vdd = args.number("vdd");
    if (!(vdd > 0))
        throw Error("--vdd must be positive");
    return vdd;
}

std::pair<double, double> window(const Args& args, const Table& table)
{
    const double from = args.number("from", table.time().front());
    const double to = args.number("to", table.time().back());
    if (!(from < to))
        throw Error("--from must be before --to");
    return {from, to};
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        items.push_back(text.substr(start, comma - start));
        if (comma == std::string::npos)
            return items;
        start = comma + 1;
    }
}

void edges(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {"vdd", "threshold"}, {"rise", "fall"});
    if (args.flags.size() > 1)
        throw Error("edges: give --rise or --fall, not both");
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const bool rising = !args.flags.count("fall");
    const auto found = find_edges(table.time(), table.column(args.positional[1]),
                                  args.number("threshold", vdd / 2), vdd / 10);
    const auto times = edge_times(found, rising);
    if (times.empty())
        throw Error("edges: no " + std::string(rising ? "rising" : "falling") + " edge in " +
                    args.positional[1]);
    for (double time : times)
        std::printf("%.10e\n", time);
}

void lock(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"a", "b", "vdd", "hold", "out", "to"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const double hold = args.number("hold", 16);
    if (!(hold >= 1) || hold != static_cast<double>(static_cast<std::size_t>(hold)))
        throw Error("--hold must be a whole number of cycles");

    const auto a = edge_times(logic_edges(table.time(), table.column(args.text("a")), vdd), true);
    auto b = edge_times(logic_edges(table.time(), table.column(args.text("b")), vdd), true);
    if (args.has("to")) {
        const double to = args.number("to");
        b.erase(std::upper_bound(b.begin(), b.end(), to), b.end());
    }
    const Lock result = lock_error(a, b, static_cast<std::size_t>(hold));

    if (args.has("out")) {
        std::ofstream out(args.text("out"));
        if (!out)
            throw Error(args.text("out") + ": cannot write");
        out << "cycle time_ns error_ps\n";
        for (std::size_t i = 0; i < result.cycles.size(); ++i) {
            char line[80];
            std::snprintf(line, sizeof line, "%zu %.6f %.3f\n", i, result.cycles[i].time * 1e9,
                          result.cycles[i].error_ps);
            out << line;
        }
    }
    print("lock_error_ps", result.error_ps);
    print("lock_drift_ps", result.drift_ps);
}

void ripple(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"ref", "vdd", "wave", "from", "to"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const auto [from, to] = window(args, table);
    if (!args.has("wave"))
        throw Error("missing --wave");

    std::vector<Term> terms;
    for (const std::string& wave : args.options.at("wave")) {
        const std::size_t colon = wave.rfind(':');
        if (colon == std::string::npos || colon == 0)
            throw Error("--wave takes COLUMN:WEIGHT, got '" + wave + "'");
        terms.push_back({table.column(wave.substr(0, colon)), parse_number(wave.substr(colon + 1))});
    }
    const auto reference = edge_times(logic_edges(table.time(), table.column(args.text("ref")), vdd), true);
    print("ripple_pp_ps", ripple_pp_ps(table.time(), terms, reference, from, to));
}

std::vector<std::vector<Edge>> phase_edges(const Args& args, const Table& table, double vdd,
                                           const std::vector<std::string>& names)
{
    std::vector<std::vector<Edge>> edges;
    for (const auto& name : names)
        edges.push_back(logic_edges(table.time(), table.column(name), vdd));
    if (args.has("phb")) {
        const auto complements = split_list(args.text("phb"));
        if (complements.size() != names.size())
            throw Error("--phb must name as many columns as --ph");
        for (std::size_t i = 0; i < names.size(); ++i)
            edges[i] = paired_edges(edges[i], logic_edges(table.time(), table.column(complements[i]), vdd));
    }
    return edges;
}

void phases(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"vdd", "ph", "phb", "from", "to"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const auto [from, to] = window(args, table);
    const auto names = split_list(args.text("ph"));
    const auto edges = phase_edges(args, table, vdd, names);
    const Phases result = phase_spacing(edges, names, from, to);
    print("stage_gap_ps", result.stage_gap_ps);
    print("seam_error_ps", result.seam_error_ps);
    print("launch_gap_ps", result.launch_gap_ps);
    print("spacing_error_ps", result.spacing_error_ps);
}

void spacing(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {"delay-a", "delay-b", "target", "vdd", "ph", "phb", "from"});
    const double vdd = vdd_of(args);
    const auto names = split_list(args.text("ph"));
    const double from = args.number("from");
    std::vector<std::vector<double>> gaps;
    for (std::size_t run = 0; run < 2; ++run) {
        const Table table = read_table(args.positional[run]);
        const auto cycles =
            line_cycles(phase_edges(args, table, vdd, names), names, from, table.time().back());
        gaps.push_back(cycle_gaps_ps(cycles.front()));
    }
    const Spacing result = interpolated_spacing(gaps[0], args.number("delay-a"), gaps[1],
                                                args.number("delay-b"), args.number("target"));
    print("spacing_error_ps", result.spacing_error_ps);
    print("stage_gap_ps", result.stage_gap_ps);
    print("weight_b", result.weight);
}

int code_of(const Args& args, const std::string& name)
{
    const double value = args.number(name);
    if (!(value >= 0 && value <= 1e6) || value != std::floor(value))
        throw Error("--" + name + " must be a whole code");
    return static_cast<int>(value);
}

void trim(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2,
                            {"delay-a", "delay-b", "target", "vdd", "ph", "phb", "from", "step", "mid", "top"});
    const double vdd = vdd_of(args);
    const auto names = split_list(args.text("ph"));
    if (names.size() < 3)
        throw Error("--ph must name the leading output and at least two phases");
    if (!args.has("phb"))
        throw Error("missing --phb");
    const TrimScale scale{code_of(args, "mid"), code_of(args, "top"), args.number("step")};
    const double from = args.number("from");

    std::vector<std::vector<double>> cycles;
    for (std::size_t run = 0; run < 2; ++run) {
        const Table table = read_table(args.positional[run]);
        const auto edges = phase_edges(args, table, vdd, names);
        cycles.push_back(line_cycles(edges, names, from, table.time().back()).front());
    }
    const Trim result = trim_codes(cycles[0], args.number("delay-a"), cycles[1], args.number("delay-b"),
                                   args.number("target"), scale);

    print("spacing_error_ps", result.untrimmed.spacing_error_ps);
    print("stage_gap_ps", result.untrimmed.stage_gap_ps);
    print("weight_b", result.untrimmed.weight);
    print("slope_ps", result.slope_ps);
    print("largest_move_ps", result.largest_move_ps);
    print("residual_ps", result.residual_ps);
    std::string codes;
    for (int code : result.codes)
        codes += (codes.empty() ? "" : ",") + std::to_string(code);
    std::printf("codes = %s\n", codes.c_str());
    std::printf("code_low = %d\n", result.code_low);
    std::printf("code_high = %d\n", result.code_high);
    std::printf("largest_offset = %d\n", result.largest_offset);
    std::printf("clipped = %zu\n", result.clipped);
}

void modulation(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {"vdd", "ph", "phb", "from", "to", "held-from", "held-to"});
    const Table locked = read_table(args.positional[0]);
    const Table held = read_table(args.positional[1]);
    const double vdd = vdd_of(args);
    const auto names = split_list(args.text("ph"));
    const auto [from, to] = window(args, locked);
    const double held_from = args.number("held-from", held.time().front());
    const double held_to = args.number("held-to", held.time().back());
    if (!(held_from < held_to))
        throw Error("--held-from must be before --held-to");

    const auto locked_cycles = line_cycles(phase_edges(args, locked, vdd, names), names, from, to);
    const auto held_cycles = line_cycles(phase_edges(args, held, vdd, names), names, held_from, held_to);
    const Modulation result = delay_modulation(locked_cycles, held_cycles);
    print("ripple_pp_ps", result.pp_ps);
    print("ripple_offset_ps", result.offset_ps);
    std::printf("ripple_cycles = %zu\n", result.cycles);
}

void stages(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"vdd", "ph", "phb", "from"});
    const Table table = read_table(args.positional[0]);
    const auto names = split_list(args.text("ph"));
    const auto edges = phase_edges(args, table, vdd_of(args), names);
    print("stage_gap_ps", launch_stage_gap_ps(edges, names, args.number("from")));
}

void power(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"vdd", "current", "ref", "from", "to"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const auto [from, to] = window(args, table);
    const auto reference = edge_times(logic_edges(table.time(), table.column(args.text("ref")), vdd), true);
    print("power_mw", power_mw(table.time(), table.column(args.text("current")), reference, vdd, from, to));
}

void fout(int argc, char** argv)
{
    const Args args = parse(argc, argv, 0, {"d", "r"});
    const double r = args.number("r");
    if (!args.has("d"))
        throw Error("missing --d");
    std::vector<double> frequencies;
    for (const std::string& d : args.options.at("d"))
        frequencies.push_back(fout_mhz(parse_number(d), r));
    print("fout_min_mhz", *std::min_element(frequencies.begin(), frequencies.end()));
    print("fout_max_mhz", *std::max_element(frequencies.begin(), frequencies.end()));
}

void delay(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"a", "b", "vdd", "from"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const auto a = edge_times(logic_edges(table.time(), table.column(args.text("a")), vdd), true);
    const auto b = edge_times(logic_edges(table.time(), table.column(args.text("b")), vdd), true);
    print("loop_delay_ps", loop_delay_ps(a, b, args.number("from")));
}

void bands(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {});
    std::ifstream in(args.positional[0]);
    if (!in)
        throw Error(args.positional[0] + ": cannot open");
    const Range range = band_range(read_bands(in, args.positional[0]));
    print("fout_min_mhz", range.fout_min_mhz);
    print("fout_max_mhz", range.fout_max_mhz);
    print("overlap_min_pct", range.overlap_min_pct);
}

// a logic level read at one time; a value between 10% and 90% of vdd is no level
void level(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {"vdd", "at"});
    const Table table = read_table(args.positional[0]);
    const double vdd = vdd_of(args);
    const double at = args.number("at");
    if (at < table.time().front() || at > table.time().back())
        throw Error("level: --at is outside the run");
    const double value = interpolate(table.time(), table.column(args.positional[1]), at);
    if (value > 0.1 * vdd && value < 0.9 * vdd)
        throw Error("level: " + args.positional[1] + " is between levels");
    std::printf("%d\n", value >= 0.9 * vdd ? 1 : 0);
}

void mean(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {"from", "to"});
    const Table table = read_table(args.positional[0]);
    std::printf("%.9e\n", mean_value(table.time(), table.column(args.positional[1]),
                                       args.number("from"), args.number("to")));
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)(int, char**)> commands{
        {"edges", edges}, {"lock", lock}, {"ripple", ripple}, {"phases", phases}, {"spacing", spacing},
        {"trim", trim}, {"modulation", modulation}, {"power", power}, {"fout", fout},
        {"delay", delay}, {"bands", bands}, {"stages", stages}, {"level", level}, {"mean", mean}};

    if (argc < 2 || !commands.count(argv[1])) {
        std::cerr << usage;
        return 2;
    }
    try {
        commands.at(argv[1])(argc, argv);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "yanvel-meas " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
}
