#include "analysis.hpp"
#include "closed.hpp"
#include "fit.hpp"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* usage =
    "usage: yanvel-model COMMAND ...\n"
    "  figures FIT\n"
    "  lockpoint FIT --fref-mhz F [--band B]\n"
    "  step FIT --fref-mhz F --band B --step-ps S --cycles N\n"
    "  compare FIT COMMITTED\n"
    "  phase-noise FIT [--fref-mhz 80]\n"
    "  jitter FIT [--fref-mhz 80]\n"
    "  benchmark FIT\n"
    "FIT is a fit file of one corner. Figures print as name = value.\n";

struct Usage {};

struct Args {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    double number(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw Error("missing --" + name);
        return parse_number(found->second);
    }

    double number(const std::string& name, double otherwise) const
    {
        return options.count(name) ? number(name) : otherwise;
    }

    int whole(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value))
            throw Error("--" + name + " must be a whole number");
        return static_cast<int>(value);
    }
};

Args parse(int argc, char** argv, std::size_t positional, const std::vector<std::string>& valued)
{
    Args args;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            args.positional.push_back(word);
            continue;
        }
        const std::string name = word.substr(2);
        bool known = false;
        for (const auto& option : valued)
            known = known || option == name;
        if (!known)
            throw Error("unknown option " + word);
        if (i + 1 == argc)
            throw Error(word + " needs a value");
        if (!args.options.emplace(name, argv[++i]).second)
            throw Error(word + " given more than once");
    }
    if (args.positional.size() != positional)
        throw Error(std::string(argv[1]) + " takes " + std::to_string(positional) + " file argument(s), got " +
                    std::to_string(args.positional.size()));
    return args;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

double fref_of(const Args& args, double otherwise)
{
    const double mhz = otherwise > 0 ? args.number("fref-mhz", otherwise) : args.number("fref-mhz");
    if (!(mhz > 0))
        throw Error("--fref-mhz must be positive");
    return mhz * 1e6;
}

// rj_800_SOURCE_ps and rj_800_ps, named by the output frequency
void print_jitter(const JitterBudget& budget, double fref)
{
    const std::string tag = "rj_" + std::to_string(static_cast<long>(std::lround(10 * fref / 1e6))) + "_";
    for (const SourceJitter& source : budget.sources)
        print(tag + source.name + "_ps", source.rms * 1e12);
    print(tag + "ps", budget.total * 1e12);
}

// time from reset release to lock, us, or nothing when the run ends first
double lock_time(const Fit& fit, double fref, int start_band)
{
    Scenario scenario;
    scenario.fref = fref;
    scenario.start_band = start_band;
    scenario.end = 200e-6;
    scenario.stop_at_lock = true;
    return run_closed(fit, scenario).lock_time * 1e6;
}

int figures(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {});
    const Fit fit = read_fit(args.positional[0]);
    need_full(fit, "the model figures");
    bool missing = false;

    const std::vector<double> frequencies{40e6, 80e6};
    for (double fref : frequencies) {
        const double us = lock_time(fit, fref, preset_band(fit, fref));
        const std::string name = fref < 60e6 ? "lock_400_us" : "lock_800_us";
        if (us == never) {
            std::cerr << "yanvel-model: " << name << ": no lock within 200 us\n";
            missing = true;
        } else {
            print(name, us);
        }
    }

    std::vector<double> cold;
    for (double fref : frequencies)
        cold.push_back(lock_time(fit, fref, -1));
    const double worst = cold[worst_index(cold)];
    if (worst == never) {
        std::cerr << "yanvel-model: cold_lock_us: no lock within 200 us\n";
        missing = true;
    } else {
        print("cold_lock_us", worst);
    }

    const Spread spread = loop_spread(fit);
    print("bw_ratio_max", spread.bw_ratio_max);
    print("bw_worst_band", spread.worst_band);
    print("bw_worst_vctrl_v", spread.worst_vctrl);
    print("beta_min", spread.beta_min);
    print("beta_max", spread.beta_max);

    // the model bench's fit has no noise records, which the jitter bench makes
    if (!fit.noise.empty())
        print_jitter(random_jitter(fit, 80e6, 10e3, 40e6), 80e6);
    return missing ? 1 : 0;
}

int jitter(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"fref-mhz"});
    const Fit fit = read_fit(args.positional[0]);
    const double fref = fref_of(args, 80);
    const JitterBudget budget = random_jitter(fit, fref, 10e3, 40e6);
    print("band", budget.lock.band);
    print("vctrl_lock_v", budget.lock.vctrl);
    print("beta", budget.lock.beta);
    print_jitter(budget, fref);
    return 0;
}

int lockpoint(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"fref-mhz", "band"});
    const Fit fit = read_fit(args.positional[0]);
    const double fref = fref_of(args, 0);
    const int band = args.options.count("band") ? args.whole("band") : preset_band(fit, fref);
    const LockPoint lock = lock_point(fit, fref, band);
    print("band", lock.band);
    print("vctrl_lock_v", lock.vctrl);
    print("beta", lock.beta);
    print("kd_s_per_v", lock.kd);
    print("settle_cycles", settle_cycles(fit, fref, band));
    return 0;
}

int step(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"fref-mhz", "band", "step-ps", "cycles"});
    const Fit fit = read_fit(args.positional[0]);
    const auto errors =
        step_response(fit, fref_of(args, 0), args.whole("band"), args.number("step-ps") * 1e-12, args.whole("cycles"));
    for (std::size_t n = 0; n < errors.size(); ++n)
        std::printf("%zu %.4f\n", n, errors[n] * 1e12);
    return 0;
}

int compare(int argc, char** argv)
{
    const Args args = parse(argc, argv, 2, {});
    const FitChange change = compare_fits(read_fit(args.positional[0]), read_fit(args.positional[1]));
    print("delay_change_pct", change.delay_pct);
    print("pump_change_pct", change.pump_pct);
    print("cap_change_pct", change.cap_pct);
    print("reset_path_change_pct", change.reset_path_pct);
    print("share_change_pct", change.share_pct);
    print("preset_change_pct", change.preset_pct);
    print("window_change_pct", change.window_pct);
    print("fit_change_pct", change.worst_pct());
    return 0;
}

int noise_table(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {"fref-mhz"});
    const Fit fit = read_fit(args.positional[0]);
    if (fit.noise.empty())
        throw Error("the phase noise: the fit has no noise records");
    const double fref = fref_of(args, 80);
    const LockPoint lock = lock_point(fit, fref, preset_band(fit, fref));

    std::printf("offset_hz");
    for (const Noise& noise : fit.noise)
        std::printf(" %s", noise.name.c_str());
    std::printf(" total\n");
    const int per_decade = 10;
    const int points = static_cast<int>(std::round(per_decade * std::log10(40e6 / 10e3)));
    for (int i = 0; i <= points; ++i) {
        const double f = 10e3 * std::pow(40e6 / 10e3, static_cast<double>(i) / points);
        double sum = 0;
        std::printf("%.6g", f);
        for (const Noise& noise : fit.noise) {
            const double dbc = phase_noise(noise, lock.beta, f, fref);
            sum += std::pow(10, dbc / 10);
            std::printf(" %.2f", dbc);
        }
        std::printf(" %.2f\n", 10 * std::log10(sum));
    }
    return 0;
}

// a whole 20 us cold start at 80 MHz, which runs on after lock
int benchmark(int argc, char** argv)
{
    const Args args = parse(argc, argv, 1, {});
    const Fit fit = read_fit(args.positional[0]);
    Scenario scenario;
    scenario.fref = 80e6;
    scenario.end = 20e-6;
    const std::clock_t start = std::clock();
    const Run run = run_closed(fit, scenario);
    const double seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    print("cycles", run.trace.size());
    print("cold_run_us", scenario.end * 1e6);
    print("cpu_ms", seconds * 1e3);
    return 0;
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(int, char**)> commands{{"figures", figures},   {"lockpoint", lockpoint},
                                                               {"step", step},         {"compare", compare},
                                                               {"phase-noise", noise_table},
                                                               {"jitter", jitter},
                                                               {"benchmark", benchmark}};
    if (argc < 2 || !commands.count(argv[1])) {
        std::cerr << usage;
        return 2;
    }
    try {
        return commands.at(argv[1])(argc, argv);
    } catch (const Error& error) {
        std::cerr << "yanvel-model: " << error.what() << "\n";
        return 1;
    }
}
