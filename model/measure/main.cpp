#include "measure.hpp"
#include "table.hpp"
#include "probe.hpp"
#include "tdc.hpp"

#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

static const char* usage =
    "usage: obeclk_measure COMMAND FILE [--option value ...]\n"
    "  wander FILE --ref COL --out COL --vdd V --fcw X --cycles N\n"
    "  phase FILE --ref COL --out COL --vdd V --fcw X [--settled N]   (a table: time_ns phase_ps)\n"
    "  power FILE --ref COL --current COL [--current COL ...] --vdd V --cycles N\n"
    "  spread FILE --ref COL --signal COL --vdd V --cycles N\n"
    "  residual FILE --reference FILE --ref COL --out COL --vdd V --fcw X --start-ps PS --cycles N [--series FILE]\n"
    "  first-error FILE --reference FILE --prediction FILE --reference-prediction FILE --ref COL --out COL\n"
    "         --vdd V --fcw X --cycles N\n"
    "  counts FILE --ref COL --tap0 COL --tap4 COL --a COL ... --b COL ... --vdd V --cycles N --aperture-ps PS\n"
    "         [--read-ns NS]\n"
    "  ring-start FILE --ref COL --tap COL --vdd V\n"
    "  agreement FILE --other FILE --step-ps PS --cycles N [--from-ns NS] [--shift-ns NS]\n"
    "  startup FILE --signal COL --supply COL --vdd V --cycles N\n"
    "  tuning FILE\n"
    "  tdc-step FILE --target-ps PS\n"
    "  band-step FILE --low-mhz F --high-mhz F --bands N   (a table: band fine mhz hz)\n"
    "  elapsed FILE   (an ngspice log with rusage elapsed)\n"
    "  probe FILE --reference FILE --steady FILE --plan FILE --signal COL [--signal COL ...] --vdd V\n"
    "        --fine-step-ps PS --name NAME   (the plan is a table: cycles start_ns)\n"
    "  kick FILE --other FILE --signal COL (--level V | --high COL --low COL) --from-ns NS --to-ns NS --name NAME\n"
    "  tdc-run FILE --vdd V --density D --periods N [--event-gain K]\n"
    "  tdc-settled FILE --other FILE --vdd V --density D --periods N [--event-gain K] --reach-mv MV\n"
    "           [--target-ps PS]\n"
    "  tdc-hold FILE --vdd V --density D --periods N [--event-gain K] --slope PER_S --line-slope PER_PS_V\n"
    "           --tolerance-pct PCT\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        for (int i = 3; i < argc; i += 2) {
            std::string name = argv[i];
            if (!allowed.count(name))
                throw std::runtime_error("unknown option " + name);
            if (i + 1 >= argc)
                throw std::runtime_error(name + " needs a value");
            values_[name].push_back(argv[i + 1]);
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::vector<std::string> all(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw std::runtime_error("missing " + name);
        return found->second;
    }

    std::string text(const std::string& name) const
    {
        std::vector<std::string> values = all(name);
        if (values.size() != 1)
            throw std::runtime_error(name + " given more than once");
        return values[0];
    }

    double number(const std::string& name) const
    {
        double value;
        if (!parse_number(text(name), value))
            throw std::runtime_error(name + ": not a number: " + text(name));
        return value;
    }

    int count(const std::string& name) const
    {
        double value = number(name);
        if (value < 1 || value > 1e6 || value != static_cast<int>(value))
            throw std::runtime_error(name + " must be a positive integer");
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

static TdcWindow tdc_window(const Options& options)
{
    TdcWindow window = {options.number("--vdd"), options.number("--density"), options.count("--periods")};
    if (options.has("--event-gain")) {
        window.event_gain = options.number("--event-gain");
        if (!(window.event_gain > 0 && window.event_gain < 1))
            throw std::runtime_error("--event-gain must lie in (0, 1)");
    }
    return window;
}

static void print_series(std::FILE* file, const std::vector<std::pair<double, double>>& series)
{
    std::fprintf(file, "time_ns phase_ps\n");
    for (const auto& [time, value] : series)
        std::fprintf(file, "%.6f %.6g\n", time * 1e9, value);
}

static Results run(int argc, char** argv)
{
    std::string command = argv[1];
    std::string path = argv[2];

    if (command == "wander") {
        Options options(argc, argv, {"--ref", "--out", "--vdd", "--fcw", "--cycles"});
        return wander(read_table(path), options.text("--ref"), options.text("--out"), options.number("--vdd"),
                      options.number("--fcw"), options.count("--cycles"));
    }
    if (command == "power") {
        Options options(argc, argv, {"--ref", "--current", "--vdd", "--cycles"});
        return power(read_table(path), options.text("--ref"), options.all("--current"), options.number("--vdd"),
                     options.count("--cycles"));
    }
    if (command == "spread") {
        Options options(argc, argv, {"--ref", "--signal", "--vdd", "--cycles"});
        return spread(read_table(path), options.text("--ref"), options.text("--signal"), options.number("--vdd"),
                      options.count("--cycles"));
    }
    if (command == "counts") {
        Options options(argc, argv, {"--ref", "--tap0", "--tap4", "--a", "--b", "--vdd", "--cycles", "--aperture-ps",
                                     "--read-ns"});
        return counts(read_table(path), options.text("--ref"), options.text("--tap0"), options.text("--tap4"),
                      options.all("--a"), options.all("--b"), options.number("--vdd"), options.count("--cycles"),
                      options.number("--aperture-ps"), options.has("--read-ns") ? options.number("--read-ns") : 8);
    }
    if (command == "first-error") {
        Options options(argc, argv, {"--reference", "--prediction", "--reference-prediction", "--ref", "--out",
                                     "--vdd", "--fcw", "--cycles"});
        return first_error(read_table(path), read_table(options.text("--reference")), options.text("--prediction"),
                           options.text("--reference-prediction"), options.text("--ref"), options.text("--out"),
                           options.number("--vdd"), options.number("--fcw"), options.count("--cycles"));
    }
    if (command == "ring-start") {
        Options options(argc, argv, {"--ref", "--tap", "--vdd"});
        return ring_start(read_table(path), options.text("--ref"), options.text("--tap"), options.number("--vdd"));
    }
    if (command == "agreement") {
        Options options(argc, argv, {"--other", "--step-ps", "--cycles", "--from-ns", "--shift-ns"});
        return agreement(read_table(path), read_table(options.text("--other")), options.number("--step-ps"),
                         options.count("--cycles"), options.has("--from-ns") ? options.number("--from-ns") : 0,
                         options.has("--shift-ns") ? options.number("--shift-ns") : 0);
    }
    if (command == "startup") {
        Options options(argc, argv, {"--signal", "--supply", "--vdd", "--cycles"});
        return startup(read_table(path), options.text("--signal"), options.text("--supply"),
                       options.number("--vdd"), options.count("--cycles"));
    }
    if (command == "tuning") {
        Options options(argc, argv, {});
        return tuning(read_table(path));
    }
    if (command == "tdc-step") {
        Options options(argc, argv, {"--target-ps"});
        return tdc_step(read_table(path), options.number("--target-ps"));
    }
    if (command == "band-step") {
        Options options(argc, argv, {"--low-mhz", "--high-mhz", "--bands"});
        return band_step(read_table(path), options.number("--low-mhz"), options.number("--high-mhz"),
                         options.count("--bands"));
    }
    if (command == "elapsed") {
        Options options(argc, argv, {});
        return elapsed(path);
    }
    if (command == "probe") {
        Options options(argc, argv,
                        {"--reference", "--steady", "--plan", "--signal", "--vdd", "--fine-step-ps", "--name"});
        return probe(read_table(path), read_table(options.text("--reference")), read_table(options.text("--steady")),
                     read_probe_plan(read_table(options.text("--plan"))), options.all("--signal"),
                     options.number("--vdd"), options.number("--fine-step-ps") * 1e-12, options.text("--name"));
    }
    if (command == "kick") {
        Options options(argc, argv, {"--other", "--signal", "--level", "--high", "--low", "--from-ns", "--to-ns",
                                     "--name"});
        KickLevel level;
        if (options.has("--level") == (options.has("--high") || options.has("--low")))
            throw std::runtime_error("give either --level or --high and --low");
        if (options.has("--level"))
            level.value = options.number("--level");
        else {
            level.high = options.text("--high");
            level.low = options.text("--low");
        }
        std::string name = options.text("--name");
        if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
            throw std::runtime_error("--name must be a lower-case word");
        return kick(read_table(path), read_table(options.text("--other")), options.text("--signal"), level,
                    options.number("--from-ns"), options.number("--to-ns"), name);
    }
    if (command == "tdc-run") {
        Options options(argc, argv, {"--vdd", "--density", "--periods", "--event-gain"});
        return tdc_run(read_table(path), tdc_window(options));
    }
    if (command == "tdc-settled") {
        Options options(argc, argv, {"--other", "--vdd", "--density", "--periods", "--event-gain", "--reach-mv",
                                     "--target-ps"});
        double target = 0;
        if (options.has("--target-ps")) {
            target = options.number("--target-ps");
            if (!(target > 0))
                throw std::runtime_error("--target-ps must be positive");
        }
        return tdc_settled(read_table(path), read_table(options.text("--other")), tdc_window(options),
                           options.number("--reach-mv") * 1e-3, target);
    }
    if (command == "tdc-hold") {
        Options options(argc, argv, {"--vdd", "--density", "--periods", "--event-gain", "--slope", "--line-slope",
                                     "--tolerance-pct"});
        return tdc_hold(read_table(path), tdc_window(options), options.number("--slope"),
                        options.number("--line-slope"), options.number("--tolerance-pct"));
    }
    throw std::runtime_error("unknown command " + command);
}

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }

    // phase series as a table
    if (std::string(argv[1]) == "phase") {
        std::vector<std::pair<double, double>> series;
        try {
            Options options(argc, argv, {"--ref", "--out", "--vdd", "--fcw", "--settled"});
            Table table = read_table(argv[2]);
            if (options.has("--settled"))
                series = phase_settled(table, options.text("--ref"), options.text("--out"), options.number("--vdd"),
                                       options.number("--fcw"), options.count("--settled"));
            else
                series = phase(table, options.text("--ref"), options.text("--out"), options.number("--vdd"),
                               options.number("--fcw"));
        } catch (const std::exception& failure) {
            std::fprintf(stderr, "obeclk_measure: %s\n", failure.what());
            return 2;
        }
        print_series(stdout, series);
        return 0;
    }

    // residual figures, and the phase error series written to a file when asked
    if (std::string(argv[1]) == "residual") {
        Series series;
        try {
            Options options(argc, argv, {"--reference", "--ref", "--out", "--vdd", "--fcw", "--start-ps", "--cycles",
                                         "--series"});
            series = residual(read_table(argv[2]), read_table(options.text("--reference")), options.text("--ref"),
                              options.text("--out"), options.number("--vdd"), options.number("--fcw"),
                              options.number("--start-ps"), options.count("--cycles"));
            if (options.has("--series")) {
                std::string target = options.text("--series");
                std::FILE* file = std::fopen(target.c_str(), "w");
                if (!file)
                    throw std::runtime_error(target + ": cannot write");
                print_series(file, series.points);
                if (std::fclose(file) != 0)
                    throw std::runtime_error(target + ": cannot write");
            }
        } catch (const std::exception& failure) {
            std::fprintf(stderr, "obeclk_measure: %s\n", failure.what());
            return 2;
        }
        for (const auto& [name, value] : series.results)
            std::printf("%s = %.6g\n", name.c_str(), value);
        return 0;
    }

    // print nothing until every figure is known
    Results results;
    try {
        results = run(argc, argv);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "obeclk_measure: %s\n", failure.what());
        return 2;
    }
    for (const auto& [name, value] : results)
        std::printf("%s = %.6g\n", name.c_str(), value);
    return 0;
}
