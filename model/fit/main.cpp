#include "fit.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

static const char* usage =
    "usage: obeclk_fit COMMAND [--option value ...]\n"
    "  ring-noise --kicks FILE --noise FILE --band-low HZ --band-high HZ --nodes N --offset HZ\n"
    "  event-share --record FILE --vdd V --capacitance F --conductance S --from T --to T --events N\n"
    "  sensitivity --nominal P --high P --low P --step S\n"
    "  settled --runs FILE --reach V\n"
    "  period-table --periods FILE\n"
    "  window-table --samples FILE --resolution PS\n";

static std::map<std::string, std::string> options(int argc, char** argv, const std::set<std::string>& allowed)
{
    std::map<std::string, std::string> values;
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (!allowed.count(name))
            throw std::runtime_error("unknown option " + name);
        if (i + 1 >= argc)
            throw std::runtime_error(name + " needs a value");
        if (!values.emplace(name, argv[i + 1]).second)
            throw std::runtime_error(name + " given more than once");
    }
    for (const std::string& name : allowed)
        if (!values.count(name))
            throw std::runtime_error("missing " + name);
    return values;
}

static double number(const std::map<std::string, std::string>& values, const std::string& name)
{
    const std::string& text = values.at(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(name + ": not a number: " + text);
    return value;
}

static int count(const std::map<std::string, std::string>& values, const std::string& name)
{
    double value = number(values, name);
    if (value < 1 || value > 1e6 || value != std::floor(value))
        throw std::runtime_error(name + " must be a positive integer");
    return static_cast<int>(value);
}

static Figures run(int argc, char** argv)
{
    std::string command = argv[1];
    if (command == "ring-noise") {
        auto values = options(argc, argv, {"--kicks", "--noise", "--band-low", "--band-high", "--nodes", "--offset"});
        return ring_noise(read_kicks(values["--kicks"]), read_noise(values["--noise"]), number(values, "--band-low"),
                          number(values, "--band-high"), count(values, "--nodes"), number(values, "--offset"));
    }
    if (command == "event-share") {
        auto values = options(argc, argv,
                              {"--record", "--vdd", "--capacitance", "--conductance", "--from", "--to", "--events"});
        return event_share(read_converter(values["--record"]), number(values, "--vdd"),
                           number(values, "--capacitance"), number(values, "--conductance"),
                           number(values, "--from"), number(values, "--to"), count(values, "--events"));
    }
    if (command == "sensitivity") {
        auto values = options(argc, argv, {"--nominal", "--high", "--low", "--step"});
        return sensitivity(number(values, "--nominal"), number(values, "--high"), number(values, "--low"),
                           number(values, "--step"));
    }
    if (command == "settled") {
        auto values = options(argc, argv, {"--runs", "--reach"});
        Figures figures;
        char name[64];
        for (const auto& [density, vtdc] : settled(values["--runs"], number(values, "--reach"))) {
            std::snprintf(name, sizeof name, "settled_%g_v", density);
            figures.push_back({name, vtdc});
        }
        return figures;
    }
    throw std::runtime_error("unknown command " + command);
}

// period rows in the parameter file's form, interpolated bands under a comment of their own
static int period_rows(int argc, char** argv)
{
    std::vector<PeriodRow> rows;
    try {
        auto values = options(argc, argv, {"--periods"});
        rows = period_table(values["--periods"]);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "obeclk_fit: %s\n", failure.what());
        return 2;
    }
    std::printf("# dco_period rows from the ring runs\n");
    for (const PeriodRow& row : rows)
        if (row.measured)
            std::printf("row dco_period %d %d %.6g\n", row.band, row.fine, row.period_ps);
    std::printf("# dco_period rows of the other bands, linear in band between the nearest measured ones\n");
    for (const PeriodRow& row : rows)
        if (!row.measured)
            std::printf("row dco_period %d %d %.6g\n", row.band, row.fine, row.period_ps);
    return 0;
}

// tdc_window rows in the parameter file's form
static int window_rows(int argc, char** argv)
{
    std::vector<std::pair<double, int>> rows;
    try {
        auto values = options(argc, argv, {"--samples", "--resolution"});
        double resolution = number(values, "--resolution");
        if (!(resolution > 0))
            throw std::runtime_error("--resolution must be positive");
        rows = window_table(values["--samples"], resolution);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "obeclk_fit: %s\n", failure.what());
        return 2;
    }
    for (const auto& [time, count] : rows)
        std::printf("row tdc_window %.1f %d\n", time, count);
    return 0;
}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }

    if (std::string(argv[1]) == "period-table")
        return period_rows(argc, argv);
    if (std::string(argv[1]) == "window-table")
        return window_rows(argc, argv);

    // print nothing until every figure is known
    Figures figures;
    try {
        figures = run(argc, argv);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "obeclk_fit: %s\n", failure.what());
        return 2;
    }
    for (const auto& [name, value] : figures)
        std::printf("%s = %.6g\n", name.c_str(), value);
    return 0;
}
