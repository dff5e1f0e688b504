#include "lines.hpp"
#include "runs.hpp"

#include <atomic>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <thread>

static const char* usage =
    "usage: obeclk_model COMMAND --params FILE [--option value ...]\n"
    "  figures --params FILE\n"
    "  trajectory --params FILE --registers FILE --cycles N [--settled N] [--vtdc V] [--ring-start-ps PS]\n"
    "             [--twin FILE --start-ps PS] [--preload-edges N]\n"
    "             (columns: cycle time_ns phase_ps reference_error_ps)\n"
    "  noise --params FILE   (columns: frequency_hz ring tdc fine sum model transfer_db, dBc/Hz)\n"
    "  drift --params FILE [--trace FILE] [--every N] [--jobs N]\n"
    "  probe-jitter --params FILE\n";

static const double pi = std::acos(-1.0);

static std::map<std::string, std::string> options(int argc, char** argv, const std::vector<std::string>& names,
                                                  const std::vector<std::string>& optional = {})
{
    std::map<std::string, std::string> values;
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        bool known = false;
        for (const std::string& allowed : names)
            known = known || name == allowed;
        for (const std::string& allowed : optional)
            known = known || name == allowed;
        if (!known)
            throw std::runtime_error("unknown option " + name);
        if (i + 1 >= argc)
            throw std::runtime_error(name + " needs a value");
        if (values.count(name))
            throw std::runtime_error(name + " given twice");
        values[name] = argv[i + 1];
    }
    for (const std::string& name : names)
        if (!values.count(name))
            throw std::runtime_error("missing " + name);
    return values;
}

static long whole_number(const std::string& name, const std::string& text, long low, long high)
{
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end || value < low || value > high)
        throw std::runtime_error(name + " must be an integer from " + std::to_string(low) + " to " +
                                 std::to_string(high));
    return value;
}

static double real_number(const std::string& name, const std::string& text)
{
    double value;
    if (!parse_number(text, value))
        throw std::runtime_error(name + ": not a number: " + text);
    return value;
}

static std::string word(double fcw)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.8g", fcw);
    return text;
}

static double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

// every figure is tried, a failed one is reported and printed as nothing
static int figures(const Parameters& p)
{
    int failures = 0;
    auto figure = [&](const std::string& name, const std::function<double()>& compute) {
        double start = cpu_seconds();
        try {
            double value = compute();
            std::printf("model.%s = %.4g\n", name.c_str(), value);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "obeclk_model: %s: %s\n", name.c_str(), error.what());
            ++failures;
        }
        std::printf("# %s took %.1f s of CPU\n", name.c_str(), cpu_seconds() - start);
        std::fflush(stdout);
    };

    std::printf("# model figures from %s at %.3g V and %.4g C\n", p.path.c_str(), p.vdd, p.temp);
    for (const auto& row : p.conv_settled)
        std::printf("# settled vtdc at density %.4g: %.4f V in the table, %.4f V from the event model\n", row.first,
                    row.second, event_settled_vtdc(p, row.first, p.vdd));
    TransferRun transfer;
    figure("bandwidth_mhz", [&] {
        transfer = measure_transfer(p, transfer_frequencies(50e3, 10e6));
        return 1e-6 * bandwidth_hz(transfer.points, transfer.low_gain);
    });
    figure("peaking_db", [&] { return peaking_db(transfer.points, transfer.low_gain); });

    figure("jitter_ps", [&] {
        std::vector<std::pair<std::string, double>> cases;
        for (double fcw : {5.6, 6.0, 6.25, 6.25 + 1.0 / 4096, 7.2}) {
            cases.push_back({word(fcw), jitter_ps(p, fcw)});
            std::printf("# jitter at FCW %s: %.3g ps (estimate)\n", word(fcw).c_str(), cases.back().second);
        }
        auto largest = worst(cases);
        std::printf("# jitter worst at FCW %s, an estimate from ring noise and the quantised loop\n",
                    largest.first.c_str());
        return largest.second;
    });

    figure("lock_us", [&] {
        std::vector<std::pair<std::string, double>> cases;
        for (double fcw : {5.6, 6.25, 7.2})
            for (int placement = 0; placement < 8; ++placement)
                cases.push_back({"FCW " + word(fcw) + ", placement " + std::to_string(placement) + " of 8",
                                 lock_us(p, fcw, placement)});
        auto largest = worst(cases);
        std::printf("# lock slowest at %s\n", largest.first.c_str());
        return largest.second;
    });

    figure("calibration_us", [&] { return calibration_us(p); });

    std::printf("# model total %.1f s of CPU\n", cpu_seconds());
    return failures ? 1 : 0;
}

struct TrajectoryOptions {
    std::string registers;
    long cycles = 0;
    long settled = 1;
    double vtdc = -1;
    double ring_start_ps = -1;
    std::string twin;
    double start_ps = 0;
    int preload_edges = 0;
};

struct TrajectoryRun {
    std::vector<Edge> edges;
    std::vector<double> phase;
    double fcw = 0;
};

// noiseless, as ngspice is, with vtdc at the given start or settled for the written code
static TrajectoryRun run_registers(const Parameters& p, const std::string& registers, const TrajectoryOptions& request)
{
    Writes writes = read_register_file(registers);
    int supply = -1;
    long word = -1, low = -1;
    for (const auto& write : writes) {
        if (write.first == reg::fcw_low)
            low = write.second;
        if (write.first == reg::fcw_high && low >= 0)
            word = (static_cast<long>(write.second & 0xFF) << 16) | low;
        if (write.first == reg::preset_supply)
            supply = write.second;
    }
    if (word < 0)
        throw std::runtime_error(registers + ": no FCW written");
    if (supply < 0)
        throw std::runtime_error(registers + ": no supply code written");

    TrajectoryRun run;
    run.fcw = word / 1048576.0;
    LoopOptions options;
    options.ring_noise = false;
    options.vtdc_start =
        request.vtdc >= 0 ? request.vtdc : settled_vtdc(p, supply / double(1 << reg::supply_bits), p.vdd);
    options.ring_start_ps = request.ring_start_ps;
    options.preload_edges = request.preload_edges;
    Loop loop(p, options);
    for (const auto& write : writes)
        loop.write(write.first, write.second);
    for (long cycle = 0; cycle < request.cycles; ++cycle)
        run.edges.push_back(loop.step());
    run.phase = output_phase_ps(run.edges, run.fcw);
    return run;
}

static int trajectory(const Parameters& p, const TrajectoryOptions& request)
{
    TrajectoryRun run = run_registers(p, request.registers, request);
    const std::vector<Edge>& edges = run.edges;
    size_t first = 0;
    while (first < edges.size() && edges[first].ring_phase == 0)
        ++first;
    if (first + 2 > edges.size())
        throw std::runtime_error("the ring never ran");
    if (request.settled > static_cast<long>(edges.size() - first))
        throw std::runtime_error("--settled is longer than the " + std::to_string(edges.size() - first) +
                                 " edges with the ring running");

    // against the mean of the last edges, or against the twin run at each edge less the start error
    std::vector<double> reference(edges.size(), 0.0);
    if (request.twin.empty()) {
        double mean = 0;
        for (size_t k = edges.size() - request.settled; k < edges.size(); ++k)
            mean += run.phase[k] / request.settled;
        reference.assign(edges.size(), mean);
    } else {
        TrajectoryRun twin = run_registers(p, request.twin, request);
        if (twin.fcw != run.fcw)
            throw std::runtime_error(request.twin + " writes another FCW than " + request.registers);
        for (size_t k = 0; k < edges.size(); ++k)
            reference[k] = twin.phase[k] + request.start_ps;
    }

    // the second error is against the logic's own prediction, wrapped to half a period either way
    std::printf("cycle time_ns phase_ps reference_error_ps\n");
    double period = reference_period_s * 1e12 / run.fcw;
    for (size_t k = first; k < edges.size(); ++k) {
        double error = edges[k].ring_phase - edges[k].reference_phase;
        error -= std::round(error);
        std::printf("%ld %.3f %.3f %.3f\n", edges[k].cycle, edges[k].time_s * 1e9, run.phase[k] - reference[k],
                    error * period);
    }
    return 0;
}

static std::complex<double> transfer_at(const std::vector<TransferPoint>& points, double frequency)
{
    if (frequency <= points.front().frequency_hz)
        return points.front().gain;
    for (size_t i = 1; i < points.size(); ++i)
        if (frequency <= points[i].frequency_hz) {
            double share = std::log(frequency / points[i - 1].frequency_hz) /
                           std::log(points[i].frequency_hz / points[i - 1].frequency_hz);
            return points[i - 1].gain + share * (points[i].gain - points[i - 1].gain);
        }
    return points.back().gain;
}

// 1 - H is lost in the tone's noise far inside the loop, so below the first tone where it reaches 0.1 it
// follows the square of frequency, as in a type-II loop
static std::complex<double> error_transfer_at(const std::vector<TransferPoint>& points, double frequency)
{
    for (const TransferPoint& point : points)
        if (std::abs(1.0 - point.gain) >= 0.1) {
            if (frequency >= point.frequency_hz)
                return 1.0 - transfer_at(points, frequency);
            double ratio = frequency / point.frequency_hz;
            return (1.0 - point.gain) * ratio * ratio;
        }
    throw std::runtime_error("the error transfer never reaches 0.1 inside the measured tones");
}

// phase noise at 6.25 by source, each source through its own transfer, beside the model's own spectrum
static int noise(const Parameters& p)
{
    const double fcw = 6.25, period_s = reference_period_s / fcw, reference_hz = 1 / reference_period_s;
    TransferRun transfer = measure_transfer(p, transfer_frequencies(8e3, 45e6));
    std::vector<double> phase = locked_phase_series(p, fcw, p.temp, 131072, 71);
    for (double& value : phase)
        value *= 2 * pi * 1e-12 / period_s;
    auto model = spectrum(phase, reference_hz, 8192);

    Presets presets = find_presets(p, fcw, {p.vdd, p.temp});
    double fine_step_hz = 1 / (dco_period_ps(p, presets.band, presets.fine + 1, {p.vdd, p.temp}, 1) * 1e-12) -
                          1 / (dco_period_ps(p, presets.band, presets.fine, {p.vdd, p.temp}, 1) * 1e-12);
    double white = std::pow(10.0, p.ring_white_dbc / 10);
    double to_radians = 2 * pi / period_s;

    std::printf("frequency_hz ring tdc fine sum model transfer_db\n");
    double next = 10e3;
    for (const auto& bin : model) {
        double f = bin.first;
        if (f < next)
            continue;
        next = f * std::pow(10.0, 1.0 / 20);
        std::complex<double> h = transfer_at(transfer.points, f);
        double high_pass = std::norm(error_transfer_at(transfer.points, f)), low_pass = std::norm(h);
        double ring = white * 1e12 / (f * f) * (1 + p.ring_flicker_corner_hz / f) * high_pass;
        double tdc = 0.5 * to_radians * to_radians * std::pow(period_s / 16, 2) / 12 * 2 / reference_hz * low_pass;
        double accumulate = std::pow(2 * std::sin(pi * f / reference_hz), 2);
        double fine = 0.5 * to_radians * to_radians * std::pow(fine_step_hz * period_s * reference_period_s, 2) / 12 *
                      2 / reference_hz / accumulate * high_pass;
        auto db = [](double value) { return 10 * std::log10(value); };
        std::printf("%.6g %.2f %.2f %.2f %.2f %.2f %.2f\n", f, db(ring), db(tdc), db(fine), db(ring + tdc + fine),
                    db(bin.second / 2), 20 * std::log10(std::abs(h)));
    }
    return 0;
}

// The drift bench's figures, each case on a thread of its own up to the number of jobs. A trace holds a line every N
// cycles of the ramps and one at each band hop, each case's lines kept apart and written in order.
static int drift(const Parameters& p, const std::string& trace_path, long every, int jobs)
{
    for (double end : {-40.0, 125.0}) {
        bool measured = false;
        for (const TemperatureTables& tables : p.temperatures)
            measured = measured || tables.temp == end;
        if (!measured)
            throw std::runtime_error(p.path + ": drift needs tables measured at -40 and 125 C, and has none at " +
                                     word(end) + " C");
    }
    FILE* trace = nullptr;
    if (!trace_path.empty()) {
        trace = std::fopen(trace_path.c_str(), "w");
        if (!trace)
            throw std::runtime_error(trace_path + ": cannot write");
        std::fprintf(trace, "case kind cycle vdd temp coarse integral band_step fine_low fine_high error_low_ps "
                            "error_high_ps lock\n");
    }

    // the tables' own slope at the preset code over the span next to the corner, beside the 10 C runs'
    Conditions corner{p.vdd, p.temp};
    Presets presets = find_presets(p, 6.25, corner);
    const TemperatureTables* nearest = nullptr;
    for (const TemperatureTables& tables : p.temperatures)
        if (tables.temp != p.temp && (!nearest || std::abs(tables.temp - p.temp) < std::abs(nearest->temp - p.temp)))
            nearest = &tables;
    Conditions other{p.vdd, nearest->temp};
    double slope = (dco_period_ps(p, presets.band, presets.fine, corner, 1) /
                        dco_period_ps(p, presets.band, presets.fine, other, 1) - 1) / (other.temp - p.temp) * 1e6;
    std::printf("# frequency against temperature at band %d fine %d: %.1f ppm/C from the tables between %s and %s C, "
                "%.1f ppm/C from the runs 10 C either side of %s C\n", presets.band, presets.fine, slope,
                word(p.temp).c_str(), word(other.temp).c_str(), p.dco_temp_ppm_per_c, word(p.temp).c_str());
    std::printf("drift.table_temp_ppm_per_c = %.4g\n", slope);

    std::vector<DriftCase> cases = drift_case_list(p);
    std::vector<double> excursions(cases.size(), 0);
    std::vector<std::string> traces(cases.size()), errors(cases.size());
    std::atomic<size_t> next{0};
    auto worker = [&] {
        for (size_t number; (number = next++) < cases.size();) {
            const DriftCase& drift = cases[number];
            std::string& lines = traces[number];
            int fine_low = 255, fine_high = 0, coarse = -1;
            double error_low = 1e9, error_high = -1e9;
            auto line = [&](const char* kind, long n, const Edge& edge, const Conditions& at) {
                char text[256];
                std::snprintf(text, sizeof text, "%zu %s %ld %.5f %.3f %d %.3f %.3f %d %d %.1f %.1f %d\n", number,
                              kind, n, at.vdd, at.temp, edge.band, edge.integral, edge.band_step, fine_low, fine_high,
                              error_low, error_high, edge.lock ? 1 : 0);
                lines += text;
            };
            DriftTrace record;
            if (trace)
                record = [&](long n, const Edge& edge, const Conditions& at, double error) {
                    fine_low = std::min(fine_low, edge.fine);
                    fine_high = std::max(fine_high, edge.fine);
                    error_low = std::min(error_low, error);
                    error_high = std::max(error_high, error);
                    bool hop = coarse >= 0 && edge.band != coarse;
                    coarse = edge.band;
                    if (hop || !edge.lock || (n + 1) % every == 0) {
                        line(hop ? "hop" : edge.lock ? "span" : "lost", n, edge, at);
                        fine_low = 255, fine_high = 0, error_low = 1e9, error_high = -1e9;
                    }
                };
            try {
                excursions[number] = drift_excursion_ps(p, drift.vdd_step, drift.seed, record);
            } catch (const std::exception& error) {
                errors[number] = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int j = 0; j < jobs; ++j)
        threads.emplace_back(worker);
    for (std::thread& thread : threads)
        thread.join();

    std::vector<std::pair<std::string, double>> results;
    for (size_t number = 0; number < cases.size(); ++number) {
        if (!errors[number].empty())
            throw std::runtime_error(cases[number].name + ": " + errors[number]);
        std::printf("# case %zu: %s: %.1f ps\n", number, cases[number].name.c_str(), excursions[number]);
        results.push_back({cases[number].name, excursions[number]});
        if (trace)
            std::fputs(traces[number].c_str(), trace);
    }
    if (trace)
        std::fclose(trace);
    auto largest = worst(results);
    std::printf("# largest excursion in %s\n", largest.first.c_str());
    std::printf("drift.excursion_ps = %.4g\n", largest.second);
    std::fflush(stdout);

    // each end on its own tables
    double cold = inband_dbc(p, -40), hot = inband_dbc(p, 125);
    std::printf("# in-band phase noise %.2f dBc/Hz at -40 C and %.2f dBc/Hz at 125 C\n", cold, hot);
    std::printf("drift.inband_spread_db = %.4g\n", std::abs(cold - hot));
    return 0;
}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        std::string command = argv[1];
        if (command == "figures") {
            auto values = options(argc, argv, {"--params"});
            return figures(read_parameters(values["--params"]));
        }
        if (command == "trajectory") {
            auto values = options(argc, argv, {"--params", "--registers", "--cycles"},
                                  {"--settled", "--vtdc", "--ring-start-ps", "--twin", "--start-ps", "--preload-edges"});
            TrajectoryOptions request;
            request.registers = values["--registers"];
            request.cycles = whole_number("--cycles", values["--cycles"], 2, 10000000);
            if (values.count("--settled"))
                request.settled = whole_number("--settled", values["--settled"], 1, request.cycles);
            if (values.count("--vtdc")) {
                request.vtdc = real_number("--vtdc", values["--vtdc"]);
                if (!(request.vtdc > 0))
                    throw std::runtime_error("--vtdc must be positive");
            }
            if (values.count("--ring-start-ps")) {
                request.ring_start_ps = real_number("--ring-start-ps", values["--ring-start-ps"]);
                if (!(request.ring_start_ps >= 0 && request.ring_start_ps < reference_period_s * 1e12))
                    throw std::runtime_error("--ring-start-ps must lie inside one reference period");
            }
            if (values.count("--twin") != values.count("--start-ps"))
                throw std::runtime_error("--twin and --start-ps go together");
            if (values.count("--twin")) {
                if (values.count("--settled"))
                    throw std::runtime_error("--settled has no meaning against a twin run");
                request.twin = values["--twin"];
                request.start_ps = real_number("--start-ps", values["--start-ps"]);
            }
            if (values.count("--preload-edges"))
                request.preload_edges =
                    static_cast<int>(whole_number("--preload-edges", values["--preload-edges"], 0, 1000));
            return trajectory(read_parameters(values["--params"], Use::trajectory), request);
        }
        if (command == "noise") {
            auto values = options(argc, argv, {"--params"});
            return noise(read_parameters(values["--params"]));
        }
        if (command == "drift") {
            auto values = options(argc, argv, {"--params"}, {"--trace", "--every", "--jobs"});
            long every = values.count("--every") ? whole_number("--every", values["--every"], 1, 10000000) : 1000;
            int jobs = values.count("--jobs") ? static_cast<int>(whole_number("--jobs", values["--jobs"], 1, 64)) : 1;
            return drift(read_parameters(values["--params"]), values.count("--trace") ? values["--trace"] : "", every,
                         jobs);
        }
        if (command == "probe-jitter") {
            auto values = options(argc, argv, {"--params"});
            Parameters p = read_parameters(values["--params"]);
            const double fcw = 6.25 + 1.0 / 4096;
            std::printf("# jitter from the first probe on, preset fine code 48, FCW %s\n", word(fcw).c_str());
            std::printf("model.probe_jitter_ps = %.4g\n", probe_jitter_ps(p, fcw));
            return 0;
        }
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "obeclk_model: %s\n", error.what());
        return 1;
    }
}
