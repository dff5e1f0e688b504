#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using Points = std::vector<std::pair<double, double>>;
using Waveform = std::function<double(double)>;

static const double ns = 1e-9;
static const double ps = 1e-12;
static const double vdd = 1.8;

// waveforms
static double linear(const Points& points, double t)
{
    auto next = std::upper_bound(points.begin(), points.end(), t,
                                 [](double time, const std::pair<double, double>& point) { return time < point.first; });
    if (next == points.begin())
        return points.front().second;
    if (next == points.end())
        return points.back().second;
    auto previous = std::prev(next);
    return previous->second +
           (t - previous->first) * (next->second - previous->second) / (next->first - previous->first);
}

// square wave from edge times, crossing vdd/2 exactly at each edge
static Points clock(const std::vector<double>& rises, const std::vector<double>& falls, double ramp = 100 * ps)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rises)
        edges.push_back({t, true});
    for (double t : falls)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());

    Points points = {{0, 0}};
    for (const auto& [t, rising] : edges) {
        points.push_back({t - ramp / 2, rising ? 0 : vdd});
        points.push_back({t + ramp / 2, rising ? vdd : 0});
    }
    return points;
}

static std::string write_table(const std::string& name, const std::vector<std::string>& columns,
                               const std::vector<Waveform>& waveforms, double end, double step = 10 * ps)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time");
    for (const std::string& column : columns)
        std::fprintf(file, " %s", column.c_str());
    std::fprintf(file, "\n");
    long samples = std::lround(end / step);
    for (long i = 0; i <= samples; ++i) {
        double t = i * step;
        std::fprintf(file, " %.12e", t);
        for (const Waveform& waveform : waveforms)
            std::fprintf(file, " %.12e", waveform(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

static Waveform from(const Points& points)
{
    return [points](double t) { return linear(points, t); };
}

// 100 MHz reference, rising at 5 ns + k * 10 ns, with an uneven duty cycle so that its falling edges
// would give a different answer
static std::vector<double> reference_rises(int count)
{
    std::vector<double> rises;
    for (int k = 0; k < count; ++k)
        rises.push_back(5 * ns + k * 10 * ns);
    return rises;
}

static std::vector<double> reference_falls(int count)
{
    std::vector<double> falls;
    for (int k = 0; k < count; ++k)
        falls.push_back(10 * ns + k * 10 * ns + (k % 3 == 0 ? 2 * ns : 0));
    return falls;
}

// 625 MHz output with its rising edges moved by delay(t) and its falling edges left on the grid
static Points output(double end, const std::function<double(double)>& delay)
{
    std::vector<double> rises, falls;
    for (double t = 1 * ns; t < end; t += 1.6 * ns) {
        rises.push_back(t + delay(t));
        falls.push_back(t + 0.8 * ns);
    }
    return clock(rises, falls);
}

static void test_wander()
{
    // sinusoidal modulation, 20 ps peak, one period over 16 reference cycles
    double end = 212 * ns;
    Points ref = clock(reference_rises(21), reference_falls(21));
    Points out = output(end, [](double t) { return 20 * ps * std::sin(2 * pi * (t - 5 * ns) / (160 * ns)); });
    std::string path = write_table("wander_sine.txt", {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
    std::string command = "wander '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --cycles 16";
    Run result = run(command);
    expect("wander sine peak-to-peak", result, "wander_ps", 40, 0.5);
    expect("wander sine last error is late", result, "phase_error_ps_last", -20, 0.5);
    expect("wander names ignore case", run("wander '" + path +
                                           "' --ref 'V(REF)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --cycles 16"),
           "wander_ps", 40, 0.5);

    // output steps 40 ps late before the last five of twenty reference edges
    end = 252 * ns;
    ref = clock(reference_rises(25), reference_falls(25));
    out = output(end, [](double t) { return t > 200 * ns ? 40 * ps : 0; });
    path = write_table("wander_step.txt", {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
    result = run("wander '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --cycles 20");
    expect("wander step peak-to-peak", result, "wander_ps", 40, 0.1);
    expect("wander step last error", result, "phase_error_ps_last", -30, 0.1);

    // output leads by the same step
    out = output(end, [](double t) { return t > 200 * ns ? -40 * ps : 0; });
    path = write_table("wander_lead.txt", {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
    expect("wander step early", run("wander '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                                                        "--cycles 20"),
           "phase_error_ps_last", 30, 0.1);

    expect_failure("wander too few reference edges",
                   run("wander '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --cycles 25"));
    expect_failure("wander missing column",
                   run("wander '" + path + "' --ref 'v(ref)' --out 'v(out1)' --vdd 1.8 --fcw 6.25 --cycles 20"));
    expect_failure("wander missing file",
                   run("wander '" + scratch + "/none.txt' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                                              "--cycles 20"));

    // output stops before the last reference edge
    out = output(240 * ns, [](double) { return 0; });
    path = write_table("wander_short.txt", {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
    expect_failure("wander reference beyond output",
                   run("wander '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --cycles 20"));
}

// phase series of the step case: 40 ps ahead of the last value before the step, zero after it
static void test_phase()
{
    double end = 252 * ns;
    Points ref = clock(reference_rises(25), reference_falls(25));
    Points out = output(end, [](double t) { return t > 200 * ns ? 40 * ps : 0; });
    std::string path = write_table("phase_step.txt", {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
    Run result = run("phase '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25");
    std::istringstream lines(result.out);
    std::string header;
    std::getline(lines, header);
    double time, value, before = NAN, after = NAN;
    int rows = 0;
    while (lines >> time >> value) {
        ++rows;
        if (time < 199)
            before = value;
        else
            after = value;
    }
    bool ok = result.status == 0 && header == "time_ns phase_ps" && rows == 25 && std::fabs(before - 40) < 0.1 &&
              std::fabs(after) < 0.1;
    char detail[160];
    std::snprintf(detail, sizeof detail, "rows %d, before %.4g, after %.4g, exit %d", rows, before, after,
                  result.status);
    report("phase step series", ok, detail);
    expect_failure("phase missing column",
                   run("phase '" + path + "' --ref 'v(ref)' --out 'v(out9)' --vdd 1.8 --fcw 6.25"));

    // against the mean of the last ten edges, five before the step and five after it
    result = run("phase '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --settled 10");
    std::istringstream settled_lines(result.out);
    std::getline(settled_lines, header);
    before = after = NAN;
    rows = 0;
    while (settled_lines >> time >> value) {
        ++rows;
        if (time < 199)
            before = value;
        else
            after = value;
    }
    ok = result.status == 0 && rows == 25 && std::fabs(before - 20) < 0.1 && std::fabs(after + 20) < 0.1;
    std::snprintf(detail, sizeof detail, "rows %d, before %.4g, after %.4g, exit %d", rows, before, after,
                  result.status);
    report("phase against settled mean", ok, detail);
    expect_failure("phase settled beyond the run",
                   run("phase '" + path + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 --settled 40"));
}

static void test_power()
{
    // 5 mA before the window, 1 mA in it, and 10 mA more for 2 ns just after the window opens at 45 ns
    double end = 150 * ns;
    Points ref = clock(reference_rises(15), reference_falls(14));
    Points core = {{0, -5e-3},         {43 * ns, -5e-3},     {43.1 * ns, -1e-3},   {45.95 * ns, -1e-3},
                   {46.05 * ns, -11e-3}, {47.95 * ns, -11e-3}, {48.05 * ns, -1e-3}};
    Points chain = {{0, -0.5e-3}};
    std::string path =
        write_table("power.txt", {"v(ref)", "i(vdd)", "i(vtdc)"}, {from(ref), from(core), from(chain)}, end);
    std::string common = "power '" + path + "' --ref 'v(ref)' --vdd 1.8 --cycles 10";
    expect("power two supplies", run(common + " --current 'i(vdd)' --current 'i(vtdc)'"), "power_mw", 3.06, 0.001);
    expect("power one supply", run(common + " --current 'i(vdd)'"), "power_mw", 2.16, 0.001);
    expect_failure("power missing current", run("power '" + path + "' --ref 'v(ref)' --vdd 1.8 --cycles 10"));
    expect_failure("power too few reference edges", run("power '" + path + "' --ref 'v(ref)' --current 'i(vdd)' "
                                                                           "--vdd 1.8 --cycles 15"));

    std::string garbled = write_text("power_garbled.txt", " time v(ref) i(vdd)\n 0 0 -1e-3\n 1e-9 1.8 -1e-3\n"
                                                          " 2e-9 0 abc\n 3e-9 1.8 -1e-3\n");
    expect_failure("power garbled row", run("power '" + garbled + "' --ref 'v(ref)' --current 'i(vdd)' --vdd 1.8 "
                                                                  "--cycles 1"));
    std::string ragged = write_text("power_ragged.txt", " time v(ref) i(vdd)\n 0 0 -1e-3\n 1e-9 1.8\n"
                                                        " 2e-9 0 -1e-3\n 3e-9 1.8 -1e-3\n");
    expect_failure("power short row", run("power '" + ragged + "' --ref 'v(ref)' --current 'i(vdd)' --vdd 1.8 "
                                                               "--cycles 1"));
}

static void test_spread()
{
    // 2 mV a cycle at rising edges inside the window, 10 mV at falling edges, far off before the window
    std::vector<double> rises = reference_rises(12);
    std::vector<double> falls;
    Points supply;
    for (int k = 0; k < 12; ++k) {
        falls.push_back(rises[k] + 5 * ns);
        supply.push_back({rises[k], k < 4 ? 1.5 : 1.0 + 0.002 * (k - 4)});
        supply.push_back({falls[k], 1.0 + 0.010 * (k % 2)});
    }
    std::string path =
        write_table("spread.txt", {"v(ref)", "v(vtdc)"}, {from(clock(rises, falls)), from(supply)}, 122 * ns);
    std::string common = "spread '" + path + "' --ref 'v(ref)' --signal 'v(vtdc)' --vdd 1.8";
    expect("spread ramp at rising edges", run(common + " --cycles 8"), "supply_spread_mv", 14, 0.01);
    expect("spread shorter window", run(common + " --cycles 3"), "supply_spread_mv", 4, 0.01);
    expect("spread ramp is drift", run(common + " --cycles 8"), "supply_drift_mv", 14, 0.01);
    expect("spread ramp has no ripple", run(common + " --cycles 8"), "supply_ripple_mv", 0, 0.01);
    expect_failure("spread one edge", run(common + " --cycles 1"));
    expect_failure("spread too few reference edges", run(common + " --cycles 13"));
    expect_failure("spread missing column", run("spread '" + path + "' --ref 'v(ref)' --signal 'v(vsup)' --vdd 1.8 "
                                                                    "--cycles 8"));
    expect_failure("spread bad cycle count", run(common + " --cycles 2.5"));

    // a bounce to 0.4 vdd after every rising edge must not count as an edge
    Points ref = clock(rises, falls);
    for (double t : rises) {
        ref.push_back({t + 1 * ns, vdd});
        ref.push_back({t + 1.2 * ns, 0.4 * vdd});
        ref.push_back({t + 1.4 * ns, vdd});
    }
    std::sort(ref.begin(), ref.end());
    path = write_table("spread_bounce.txt", {"v(ref)", "v(vtdc)"}, {from(ref), from(supply)}, 122 * ns);
    expect("spread reference bounce", run("spread '" + path + "' --ref 'v(ref)' --signal 'v(vtdc)' --vdd 1.8 "
                                                              "--cycles 8"),
           "supply_spread_mv", 14, 0.01);
}

// a rise of 2 mV a cycle with 5 mV up and down on alternate edges, symmetric over nine edges so that the
// alternation adds nothing to the slope
static void test_drift()
{
    std::vector<double> rises = reference_rises(12);
    std::vector<double> falls;
    Points supply;
    for (int k = 0; k < 12; ++k) {
        falls.push_back(rises[k] + 5 * ns);
        double level = k < 3 ? 1.3 : 1.0 + 0.002 * (k - 3) + (k % 2 ? 0.005 : -0.005);
        supply.push_back({rises[k] - 1 * ns, level});
        supply.push_back({rises[k] + 1 * ns, level});
    }
    std::string path =
        write_table("drift.txt", {"v(ref)", "v(vtdc)"}, {from(clock(rises, falls)), from(supply)}, 122 * ns);
    Run result = run("spread '" + path + "' --ref 'v(ref)' --signal 'v(vtdc)' --vdd 1.8 --cycles 9");
    expect("drift apart from ripple", result, "supply_drift_mv", 16, 0.01);
    expect("ripple apart from drift", result, "supply_ripple_mv", 10, 0.01);
    expect("spread of drift and ripple", result, "supply_spread_mv", 24, 0.01);

    // falling supply gives a negative drift
    Points falling;
    for (int k = 0; k < 12; ++k)
        falling.push_back({rises[k], 1.2 - 0.003 * k});
    path = write_table("drift_falling.txt", {"v(ref)", "v(vtdc)"}, {from(clock(rises, falls)), from(falling)},
                       122 * ns);
    expect("drift falling", run("spread '" + path + "' --ref 'v(ref)' --signal 'v(vtdc)' --vdd 1.8 --cycles 5"),
           "supply_drift_mv", -12, 0.01);
}

// twenty reference edges, the last ten tracked from edge 10; the offset run's output moves after edge 11
static std::string offset_run(const std::string& name, double shift, double from_time)
{
    double end = 202 * ns;
    Points ref = clock(reference_rises(20), reference_falls(20));
    Points out = output(end, [=](double t) { return t > from_time ? shift : 0; });
    return write_table(name, {"v(ref)", "v(out0)"}, {from(ref), from(out)}, end);
}

static void test_residual()
{
    std::string reference = offset_run("residual_reference.txt", 0, 0);
    std::string common = "' --reference '" + reference + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                                                          "--start-ps 200 --cycles 10";
    std::string series = scratch + "/residual_series.txt";
    Run right = run("residual '" + offset_run("residual_right.txt", -150 * ps, 116 * ns) + common + " --series '" +
                    series + "'");
    expect("residual right sign", right, "residual_pct", 25, 0.1);
    expect("residual last error", right, "phase_error_ps_last", -50, 0.1);

    std::istringstream lines(slurp(series));
    std::string header;
    std::getline(lines, header);
    double time, value, first = NAN;
    int rows = 0;
    while (lines >> time >> value) {
        if (rows++ == 0)
            first = value;
    }
    char detail[160];
    std::snprintf(detail, sizeof detail, "rows %d, first %.4g, header '%s'", rows, first, header.c_str());
    report("residual series", rows == 11 && std::fabs(first + 200) < 0.1 && header == "time_ns phase_ps", detail);

    expect("residual wrong sign", run("residual '" + offset_run("residual_wrong.txt", 100 * ps, 116 * ns) + common),
           "residual_pct", 150, 0.1);
    expect("residual overshoot", run("residual '" + offset_run("residual_over.txt", -280 * ps, 116 * ns) + common),
           "residual_pct", 40, 0.1);
    expect_failure("residual runs apart at the start",
                   run("residual '" + offset_run("residual_apart.txt", -40 * ps, 50 * ns) + common), "apart");
    expect_failure("residual too few edges", run("residual '" + offset_run("residual_few.txt", 0, 0) +
                                                 "' --reference '" + reference +
                                                 "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                                                 "--start-ps 200 --cycles 20"));
    expect_failure("residual missing reference",
                   run("residual '" + reference + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                                                  "--start-ps 200 --cycles 10"));
}

// predictions for edges 0 to 19 at FCW 6.25, the offset run's moved by WORDS from edge 11, predicting from edge 2
static std::string predictions(const std::string& name, long words, long last = 19, long predicting_from = 2)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    for (long edge = 0; edge <= last; ++edge) {
        long word = (edge * 6553600L + (edge >= 11 ? words : 0)) & 0xFFFFFF;
        std::fprintf(file, "%ld %ld %d\n", edge, word < 0 ? word + (1L << 24) : word, edge >= predicting_from ? 1 : 0);
    }
    std::fclose(file);
    return path;
}

static void test_first_error()
{
    std::string reference = offset_run("first_error_reference.txt", 0, 0);
    std::string twin = predictions("first_error_twin.txt", 0);
    auto command = [&](const std::string& waves, const std::string& own, const std::string& other) {
        return run("first-error '" + waves + "' --reference '" + reference + "' --prediction '" + own +
                   "' --reference-prediction '" + other + "' --ref 'v(ref)' --out 'v(out0)' --vdd 1.8 --fcw 6.25 "
                   "--cycles 10");
    };

    // an eighth of a cycle is 200 ps at 625 MHz; 30 ps is 19661 words
    expect("first error of an eighth", command(reference, predictions("first_error_eighth.txt", 131072), twin),
           "first_error_ps", 200, 0.1);
    expect("first error with the output 50 ps late",
           command(offset_run("first_error_late.txt", 50 * ps, 50 * ns), predictions("first_error_eighth.txt", 131072),
                   twin),
           "first_error_ps", 250, 0.2);
    expect("first error of 30 ps", command(reference, predictions("first_error_small.txt", 19661), twin),
           "first_error_ps", 30, 0.1);
    expect("first error of the wrong sign", command(reference, predictions("first_error_early.txt", -131072), twin),
           "first_error_ps", -200, 0.1);
    expect("first error with the runs swapped", command(reference, twin, predictions("first_error_eighth.txt", 131072)),
           "first_error_ps", -200, 0.1);
    expect_failure("first error with equal predictions", command(reference, twin, twin), "agree");
    expect_failure("first error not predicting",
                   command(reference, predictions("first_error_late_start.txt", 131072, 19, 12), twin), "predict");
    expect_failure("first error missing edge", command(reference, predictions("first_error_short.txt", 131072, 15), twin),
                   "no prediction");
    expect_failure("first error garbled log", command(reference, in_cases("measure_prediction_garbled.txt"), twin));
    expect_failure("first error missing log", command(reference, scratch + "/no_such_prediction.txt", twin));
}

// counter samples built from the rule: one plus the tap 0 rising edges before the retiming edge, the first
// tap 0 (a) or tap 4 (b) rising edge after the reference edge, appearing 4 ns after the reference edge
struct CountCase {
    std::vector<double> tap0, tap4, ref;
    std::vector<int> a, b;
};

static CountCase count_case(int edges)
{
    CountCase c;
    for (double t = 1 * ns; t < edges * 10 * ns + 20 * ns; t += 1.6 * ns) {
        c.tap0.push_back(t);
        c.tap4.push_back(t + 0.8 * ns);
    }
    c.ref = reference_rises(edges);
    for (double t : c.ref) {
        double retime_a = *std::upper_bound(c.tap0.begin(), c.tap0.end(), t);
        double retime_b = *std::upper_bound(c.tap4.begin(), c.tap4.end(), t);
        c.a.push_back((1 + (std::lower_bound(c.tap0.begin(), c.tap0.end(), retime_a) - c.tap0.begin())) % 32);
        c.b.push_back((1 + (std::lower_bound(c.tap0.begin(), c.tap0.end(), retime_b) - c.tap0.begin())) % 32);
    }
    return c;
}

static std::string write_counts(const std::string& name, const CountCase& c, double end)
{
    std::vector<double> tap0_falls, tap4_falls;
    for (double t : c.tap0)
        tap0_falls.push_back(t + 0.5 * ns);
    for (double t : c.tap4)
        tap4_falls.push_back(t + 0.5 * ns);
    std::vector<std::string> names = {"v(ref)", "v(tap0)", "v(tap4)"};
    std::vector<Waveform> waves = {from(clock(c.ref, reference_falls(c.ref.size()))), from(clock(c.tap0, tap0_falls)),
                                   from(clock(c.tap4, tap4_falls))};
    for (int stream = 0; stream < 2; ++stream)
        for (int bit = 0; bit < 5; ++bit) {
            Points level = {{0, 0}};
            for (size_t k = 0; k < c.ref.size(); ++k) {
                double value = ((stream == 0 ? c.a[k] : c.b[k]) >> bit & 1) * vdd;
                level.push_back({c.ref[k] + 4 * ns, level.back().second});
                level.push_back({c.ref[k] + 4.1 * ns, value});
            }
            names.push_back(std::string(stream == 0 ? "v(ca" : "v(cb") + std::to_string(bit) + ")");
            waves.push_back(from(level));
        }
    return write_table(name, names, waves, end);
}

static std::string count_options(const std::string& path)
{
    return "counts '" + path + "' --ref 'v(ref)' --tap0 'v(tap0)' --tap4 'v(tap4)' --a 'v(ca0)' --a 'v(ca1)' "
                               "--a 'v(ca2)' --a 'v(ca3)' --a 'v(ca4)' --b 'v(cb0)' --b 'v(cb1)' --b 'v(cb2)' "
                               "--b 'v(cb3)' --b 'v(cb4)' --vdd 1.8 --aperture-ps 50";
}

static void test_counts()
{
    double end = 140 * ns;
    CountCase good = count_case(13);
    std::string path = write_counts("counts_good.txt", good, end);
    expect("counts follow tap 0", run(count_options(path) + " --cycles 10"), "count_errors", 0, 0);

    CountCase skipped = good;
    skipped.a[4] = (skipped.a[4] + 1) % 32;
    path = write_counts("counts_skipped.txt", skipped, end);
    expect("counts one sample off", run(count_options(path) + " --cycles 10"), "count_errors", 2, 0);

    // b retimed on tap 0 instead of tap 4: the alignment at 6.25 puts tap 0 and tap 4 edges on either side
    // of some reference edges, so the count advances differ
    CountCase swapped = good;
    swapped.b = good.a;
    path = write_counts("counts_swapped.txt", swapped, end);
    Run result = run(count_options(path) + " --cycles 10");
    double errors = NAN;
    std::sscanf(result.out.c_str(), "count_errors = %lf", &errors);
    report("counts b on the wrong tap", result.status == 0 && errors >= 1,
           "count_errors " + std::to_string(errors) + ", exit " + std::to_string(result.status));

    expect_failure("counts too few cycles", run(count_options(path) + " --cycles 13"));
    expect_failure("counts missing bit", run("counts '" + path + "' --ref 'v(ref)' --tap0 'v(tap0)' --tap4 'v(tap4)' "
                                             "--a 'v(ca0)' --a 'v(ca9)' --b 'v(cb0)' --b 'v(cb1)' --vdd 1.8 "
                                             "--cycles 5 --aperture-ps 50"));
    expect_failure("counts unequal widths", run("counts '" + path + "' --ref 'v(ref)' --tap0 'v(tap0)' "
                                                "--tap4 'v(tap4)' --a 'v(ca0)' --b 'v(cb0)' --b 'v(cb1)' "
                                                "--vdd 1.8 --cycles 5 --aperture-ps 50"));
    expect_failure("counts bit read mid-edge", run(count_options(path) + " --cycles 10 --read-ns 4.05"),
                   "between levels");
}

// ring started between the third and fourth reference edges: ref crosses at 22.1 ns, tap 0 at 23.54375 ns
static void test_ring_start()
{
    std::string path = in_cases("measure_ring_start.txt");
    expect("ring start after its sampling edge", run("ring-start " + path + " --ref 'v(ref)' --tap 'v(tap0)' --vdd 1.8"),
           "ring_start_ps", 1443.75, 0.5);
    expect_failure("ring start with the columns swapped",
                   run("ring-start " + path + " --ref 'v(tap0)' --tap 'v(ref)' --vdd 1.8"), "rises before");
    expect_failure("ring start of a stopped ring", run("ring-start " + in_cases("measure_ring_start_stopped.txt") +
                                                       " --ref 'v(ref)' --tap 'v(tap0)' --vdd 1.8"),
                   "never rises");
    expect_failure("ring start without its tap", run("ring-start " + path + " --ref 'v(ref)' --tap 'v(tap4)' --vdd 1.8"));
    expect_failure("ring start without a supply", run("ring-start " + path + " --ref 'v(ref)' --tap 'v(tap0)'"));
}

static void test_agreement()
{
    std::string common = " --step-ps 200 --cycles 10";
    expect("agreement known difference",
           run("agreement " + in_cases("agreement_flat.txt") + " --other " + in_cases("agreement_alternating.txt") +
               common),
           "agreement_pct", 100 * std::sqrt(250.0) / 200, 1e-4);
    expect("agreement reversed",
           run("agreement " + in_cases("agreement_alternating.txt") + " --other " + in_cases("agreement_flat.txt") +
               common),
           "agreement_pct", 100 * std::sqrt(250.0) / 200, 1e-4);
    expect("agreement from a later edge",
           run("agreement " + in_cases("agreement_flat.txt") + " --other " + in_cases("agreement_alternating.txt") +
               " --step-ps 200 --cycles 4 --from-ns 55"),
           "agreement_pct", 5, 1e-6);
    expect_failure("agreement edges apart",
                   run("agreement " + in_cases("agreement_flat.txt") + " --other " +
                       in_cases("agreement_shifted.txt") + common),
                   "lies at");
    expect_failure("agreement too few edges",
                   run("agreement " + in_cases("agreement_flat.txt") + " --other " +
                       in_cases("agreement_alternating.txt") + " --step-ps 200 --cycles 11"));
    expect_failure("agreement garbled", run("agreement " + in_cases("agreement_flat.txt") + " --other " +
                                            in_cases("agreement_garbled.txt") + common));
    expect_failure("agreement missing step", run("agreement " + in_cases("agreement_flat.txt") + " --other " +
                                                 in_cases("agreement_alternating.txt") + " --cycles 10"));

    // a model trajectory timed from 0 ns against edges from 5 ns: 30 ps at the first edge, 10 ps after it
    std::string model = "agreement " + in_cases("agreement_flat.txt") + " --other " + in_cases("agreement_model.txt");
    expect("agreement with the other shifted", run(model + common + " --shift-ns 5"), "agreement_pct",
           100 * std::sqrt(180.0) / 200, 1e-4);
    expect("agreement shifted from a later edge", run(model + " --step-ps 200 --cycles 9 --shift-ns 5 --from-ns 10"),
           "agreement_pct", 5, 1e-4);
    expect_failure("agreement unshifted", run(model + common), "lies at");
    expect_failure("agreement shift garbled", run(model + common + " --shift-ns 5x"));
}

static void test_startup()
{
    // supply ramps to 1.8 V at 50 ns so it settles at 49.95 ns
    Points supply = {{0, 0}, {50 * ns, vdd}};

    // two full swings before the supply settles, swings that miss the low level, then full swings every
    // 1.6 ns from 70 ns
    Points ring = {{10 * ns, 0},      {10.2 * ns, vdd}, {11 * ns, vdd},   {11.2 * ns, 0},
                   {12 * ns, 0},      {12.2 * ns, vdd}, {13 * ns, vdd},   {13.2 * ns, 0},
                   {14 * ns, vdd / 2}};
    for (int m = 0; m <= 10; ++m)
        ring.push_back({60 * ns + m * 0.8 * ns, m % 2 ? vdd : 0.4});
    for (int c = 0; c < 12; ++c) {
        double start = 70 * ns + c * 1.6 * ns;
        ring.push_back({start, 0});
        ring.push_back({start + 0.2 * ns, vdd});
        ring.push_back({start + 0.8 * ns, vdd});
        ring.push_back({start + 1.0 * ns, 0});
    }
    std::string path = write_table("startup.txt", {"v(p0)", "v(vdd)"}, {from(ring), from(supply)}, 90 * ns);
    std::string common = "startup '" + path + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8";
    expect("startup eighth full swing", run(common + " --cycles 8"), "startup_ns", 81.38 - 49.95, 0.001);
    expect("startup first full swing", run(common + " --cycles 1"), "startup_ns", 70.18 - 49.95, 0.001);

    std::string cut = write_table("startup_cut.txt", {"v(p0)", "v(vdd)"}, {from(ring), from(supply)}, 77.9 * ns);
    expect_failure("startup five of eight cycles",
                   run("startup '" + cut + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8 --cycles 8"),
                   "5 full-swing cycles");

    Points sagging = {{0, 0}, {50 * ns, 1.7}};
    std::string low = write_table("startup_low.txt", {"v(p0)", "v(vdd)"}, {from(ring), from(sagging)}, 90 * ns);
    expect_failure("startup supply never settles",
                   run("startup '" + low + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8 --cycles 8"));

    std::string backwards = write_text("startup_backwards.txt", " time v(p0) v(vdd)\n 0 0 1.8\n 2e-9 1.8 1.8\n"
                                                                " 1e-9 0 1.8\n 3e-9 1.8 1.8\n");
    expect_failure("startup time goes back",
                   run("startup '" + backwards + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8 --cycles 1"));
    std::string infinite = write_text("startup_nan.txt", " time v(p0) v(vdd)\n 0 0 1.8\n 1e-9 nan 1.8\n"
                                                         " 2e-9 0 1.8\n 3e-9 1.8 1.8\n");
    expect_failure("startup nan field",
                   run("startup '" + infinite + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8 --cycles 1"));
    std::string empty = write_text("startup_empty.txt", " time v(p0) v(vdd)\n");
    expect_failure("startup empty table",
                   run("startup '" + empty + "' --signal 'v(p0)' --supply 'v(vdd)' --vdd 1.8 --cycles 1"));
}

static void test_tuning()
{
    Run first = run("tuning " + in_cases("measure_tuning_least_first.txt"));
    expect("tuning least overlap first", first, "overlap_pct", 100.0 * 10 / 70, 0.001);
    expect("tuning fmin", first, "fmin_mhz", 430, 1e-6);
    expect("tuning fmax", first, "fmax_mhz", 700, 1e-6);

    Run last = run("tuning " + in_cases("measure_tuning_least_last.txt"));
    expect("tuning least overlap last", last, "overlap_pct", 100.0 * 5 / 85, 0.001);
    expect("tuning fmin unsorted", last, "fmin_mhz", 420, 1e-6);

    expect("tuning gap is negative", run("tuning " + in_cases("measure_tuning_gap.txt")), "overlap_pct",
           -100.0 * 10 / 90, 0.001);
    expect_failure("tuning band with one fine value", run("tuning " + in_cases("measure_tuning_one_fine.txt")),
                   "one fine value");
    expect_failure("tuning one band", run("tuning " + in_cases("measure_tuning_one_band.txt")), "at least two");
    expect_failure("tuning no neighbouring bands", run("tuning " + in_cases("measure_tuning_no_neighbour.txt")));
    expect_failure("tuning garbled row", run("tuning " + in_cases("measure_tuning_garbled.txt")));
}

static void test_tdc_step()
{
    Run first = run("tdc-step " + in_cases("measure_tdc_step_best_first.txt") + " --target-ps 100");
    expect("tdc-step best first error", first, "step_error_pct", 3, 1e-9);
    expect("tdc-step best first density", first, "best_density", 0.5, 1e-9);
    Run last = run("tdc-step " + in_cases("measure_tdc_step_best_last.txt") + " --target-ps 100");
    expect("tdc-step best last error", last, "step_error_pct", 3, 1e-9);
    expect("tdc-step best last density", last, "best_density", 0.5, 1e-9);
    expect("tdc-step tie keeps first", run("tdc-step " + in_cases("measure_tdc_step_tie.txt") + " --target-ps 100"),
           "best_density", 0.25, 1e-9);
    expect("tdc-step tie reversed",
           run("tdc-step " + in_cases("measure_tdc_step_tie_reversed.txt") + " --target-ps 100"), "best_density",
           0.5, 1e-9);
    expect("tdc-step other target", run("tdc-step " + in_cases("measure_tdc_step_best_first.txt") +
                                        " --target-ps 150"),
           "best_density", 0.0625, 1e-9);
    expect_failure("tdc-step empty table",
                   run("tdc-step " + in_cases("measure_tdc_step_empty.txt") + " --target-ps 100"));
    expect_failure("tdc-step missing column",
                   run("tdc-step " + in_cases("measure_tdc_step_no_column.txt") + " --target-ps 100"));
    expect_failure("tdc-step missing target", run("tdc-step " + in_cases("measure_tdc_step_best_first.txt")));
    expect_failure("unknown command", run("jitter " + in_cases("measure_tdc_step_best_first.txt")));
}

static void test_band_step()
{
    const std::string limits = " --low-mhz 560 --high-mhz 720 --bands 64";
    Run last = run("band-step " + in_cases("measure_band_step_worst_last.txt") + limits);
    expect("band-step worst pair last", last, "step_codes", 21.0 * 255 / 25, 1e-6);
    expect("band-step worst pair last band", last, "step_band", 14, 0);
    expect("band-step least", last, "least_step_codes", 18.0 * 255 / 25, 1e-6);
    expect("band-step pairs past 720 MHz left out", last, "pairs", 11, 0);
    Run first = run("band-step " + in_cases("measure_band_step_worst_first.txt") + limits);
    expect("band-step worst pair first", first, "step_codes", 21.0 * 255 / 25, 1e-6);
    expect("band-step worst pair first band", first, "step_band", 0, 0);
    expect("band-step first band of the bank", first, "first_band", 0, 0);
    expect("band-step narrower span",
           run("band-step " + in_cases("measure_band_step_narrower.txt") + " --low-mhz 700 --high-mhz 720 --bands 64"),
           "least_step_codes", 14.0 * 255 / 20, 1e-6);

    expect_failure("band-step missing code",
                   run("band-step " + in_cases("measure_band_step_missing.txt") + limits), "lacks fine code 128");
    expect_failure("band-step table starts too low",
                   run("band-step " + in_cases("measure_band_step_short.txt") + limits), "band above it");
    expect_failure("band-step faster band",
                   run("band-step " + in_cases("measure_band_step_faster.txt") + limits), "not slower");
    expect_failure("band-step garbled row", run("band-step " + in_cases("measure_band_step_garbled.txt") + limits));
    expect_failure("band-step missing limits", run("band-step " + in_cases("measure_band_step_worst_last.txt")));
}

static void test_elapsed()
{
    expect("elapsed minutes", run("elapsed " + in_cases("measure_elapsed.txt")), "bench_minutes", 2.5, 1e-9);
    expect_failure("elapsed garbled", run("elapsed " + in_cases("measure_elapsed_garbled.txt")), "garbled");
    expect_failure("elapsed missing", run("elapsed " + in_cases("measure_elapsed_missing.txt")), "no elapsed");
}

// A ring whose phase runs at 1/th outside the probes and at 1/tp inside them, with each probe's extra lead spread
// over the probe so that no edge is lost or doubled. Rising edges of p0 where the phase is whole, of p4 half a
// period later.
struct ProbeRing {
    double th = 1600 * ps;
    double tp = 1604 * ps;
    std::vector<double> starts = {15.7 * ns, 55.7 * ns};
    std::vector<int> cycles = {1, 2};
    std::vector<double> leads = {3 * ps, -5 * ps};
    bool probing = true;
    double end = 96.5 * ns;
};

static std::vector<double> probe_ring_edges(const ProbeRing& ring, double offset, bool steady)
{
    std::vector<std::pair<double, double>> rates = {{0, 1 / (steady ? ring.tp : ring.th)}};
    for (size_t i = 0; ring.probing && !steady && i < ring.starts.size(); ++i) {
        double length = ring.cycles[i] * 10 * ns;
        rates.push_back({ring.starts[i], 1 / ring.tp + ring.leads[i] / (ring.th * length)});
        rates.push_back({ring.starts[i] + length, 1 / ring.th});
    }
    std::vector<double> edges;
    double phase = 0;
    for (size_t i = 0; i < rates.size(); ++i) {
        double until = i + 1 < rates.size() ? rates[i + 1].first : ring.end;
        double next = phase + (until - rates[i].first) * rates[i].second;
        for (double k = std::ceil(phase - offset); k + offset < next; ++k)
            if (k + offset >= phase)
                edges.push_back(rates[i].first + (k + offset - phase) / rates[i].second);
        phase = next;
    }
    return edges;
}

static std::string probe_ring_table(const std::string& name, const ProbeRing& ring, bool steady = false)
{
    std::vector<double> whole = probe_ring_edges(ring, 0, steady), half = probe_ring_edges(ring, 0.5, steady);
    return write_table(name, {"v(p0)", "v(p4)"}, {from(clock(whole, half)), from(clock(half, whole))}, ring.end);
}

static void test_probe()
{
    ProbeRing ring;
    ProbeRing unprobed = ring;
    unprobed.probing = false;
    std::string reference = probe_ring_table("probe_reference.txt", unprobed);
    std::string steady = probe_ring_table("probe_steady.txt", ring, true);
    std::string probed = probe_ring_table("probe_run.txt", ring);
    std::string files = " --reference " + reference + " --steady " + steady + " --vdd 1.8 --fine-step-ps 0.25 --name faster";
    std::string plan = " --plan " + in_cases("measure_probe_plan.txt");
    std::string signals = " --signal 'v(p0)' --signal 'v(p4)'";

    Run both = run("probe " + probed + files + plan + signals);
    expect("probe one cycle lead", both, "faster_one_cycle_ps", 3, 0.01);
    expect("probe two cycle lead", both, "faster_two_cycle_ps", -5, 0.01);
    expect("probe one cycle lead in fine codes", both, "faster_one_cycle_codes", 3 * 1600 / (10e3 * 0.25), 0.01);
    expect("probe two cycle lead in fine codes", both, "faster_two_cycle_codes", -5 * 1600 / (20e3 * 0.25), 0.01);
    expect("probe one cycle table", both, "faster_one_cycle_table_ps", 10e3 * 4 / 1604, 0.01);
    expect("probe two cycle table", both, "faster_two_cycle_table_ps", 20e3 * 4 / 1604, 0.01);
    expect("probe held period", both, "faster_held_period_ps", 1600, 0.01);
    expect("probe probe period", both, "faster_probe_period_ps", 1604, 0.01);
    expect("probe p4 alone", run("probe " + probed + files + plan + " --signal 'v(p4)'"), "faster_two_cycle_ps", -5,
           0.01);

    // the unprobed run in place of the probed one reads the table's shift as a lead
    Run swapped = run("probe " + reference + " --reference " + probed + " --steady " + steady +
                      " --vdd 1.8 --fine-step-ps 0.25 --name faster" + plan + signals);
    double swapped_lead = NAN;
    std::istringstream swapped_lines(swapped.out);
    for (std::string line; std::getline(swapped_lines, line);)
        if (line.rfind("faster_one_cycle_ps = ", 0) == 0)
            swapped_lead = std::atof(line.c_str() + 22);
    report("probe runs swapped", swapped.status == 0 && swapped_lead > 20,
           "faster_one_cycle_ps = " + std::to_string(swapped_lead) + ", expected over 20 ps");

    ProbeRing slow = ring;
    slow.th = 1604 * ps;
    slow.tp = 1600 * ps;
    slow.leads = {-0.4 * ps, 0.7 * ps};
    ProbeRing slow_unprobed = slow;
    slow_unprobed.probing = false;
    Run slower = run("probe " + probe_ring_table("probe_slow_run.txt", slow) + " --reference " +
                     probe_ring_table("probe_slow_reference.txt", slow_unprobed) + " --steady " +
                     probe_ring_table("probe_slow_steady.txt", slow, true) + " --vdd 1.8 --fine-step-ps 0.25 --name slower" + plan +
                     signals);
    expect("probe toward a slower band", slower, "slower_one_cycle_ps", -0.4, 0.01);
    expect("probe toward a slower band, two cycles", slower, "slower_two_cycle_ps", 0.7, 0.01);

    ProbeRing short_run = ring;
    short_run.end = 90 * ns;
    ProbeRing short_unprobed = short_run;
    short_unprobed.probing = false;
    expect_failure("probe run ends before the read",
                   run("probe " + probe_ring_table("probe_short_run.txt", short_run) + " --reference " +
                       probe_ring_table("probe_short_reference.txt", short_unprobed) + " --steady " + steady +
                       " --vdd 1.8 --fine-step-ps 0.25 --name faster" + plan + signals),
                   "before the read");
    expect_failure("probe of three cycles",
                   run("probe " + probed + files + " --plan " + in_cases("measure_probe_plan_three_cycles.txt") +
                       signals),
                   "one or two cycles");
    expect_failure("probe read overlaps the next probe",
                   run("probe " + probed + files + " --plan " + in_cases("measure_probe_plan_close.txt") + signals),
                   "before the previous one");
    expect_failure("probe garbled plan",
                   run("probe " + probed + files + " --plan " + in_cases("measure_probe_plan_garbled.txt") + signals),
                   "not a number");
    expect_failure("probe missing steady run",
                   run("probe " + probed + " --reference " + reference + " --steady " + scratch +
                       "/no_such.txt --vdd 1.8 --fine-step-ps 0.25 --name faster" + plan + signals),
                   "cannot open");
    expect_failure("probe missing column", run("probe " + probed + files + plan + " --signal 'v(p1)'"), "no column");
    expect_failure("probe missing plan", run("probe " + probed + files + signals), "missing --plan");
    expect_failure("probe without a fine step",
                   run("probe " + probed + " --reference " + reference + " --steady " + steady +
                       " --vdd 1.8 --name faster" + plan + signals),
                   "missing --fine-step-ps");
    expect_failure("probe garbled fine step",
                   run("probe " + probed + " --reference " + reference + " --steady " + steady +
                       " --vdd 1.8 --fine-step-ps 0.25ps --name faster" + plan + signals),
                   "not a number");
}

// A tdc bench record: rising reference edges at 2 ns + k 10 ns, vtdc on a ramp with a step of event_v for
// each event, and events at 1 ns (pair a) and 6 ns (pair b) after a rising edge. Tap 0 edges enter the chain
// 600 ps after they come, at the given times after each rising edge, and cross one cell a step. A glitch
// crosses cell 0 twice without a tap edge.
struct TdcCase {
    int periods = 10;
    double start = 1.2;
    double rate = -2e5;
    double event_v = 4e-3;
    std::vector<int> counts = {1, 0, 1, 1, 0, 1, 0, 1, 1, 0};
    double step = 100 * ps;
    std::vector<double> entries = {6.6 * ns, 7.4 * ns, 8.2 * ns, 9.0 * ns};
    std::vector<double> glitches = {};
    bool with_pair_b = true;
};

static std::string write_tdc(const std::string& name, const TdcCase& c)
{
    double end = 2 * ns + c.periods * 10 * ns + 1 * ns;
    std::vector<double> rises, falls, pair_a, pair_b;
    for (int k = 0; k <= c.periods; ++k) {
        rises.push_back(2 * ns + k * 10 * ns);
        falls.push_back(7 * ns + k * 10 * ns);
    }
    for (size_t k = 0; k < c.counts.size(); ++k) {
        if (c.counts[k] > 0)
            pair_a.push_back(rises[k] + 1 * ns);
        if (c.counts[k] > 1)
            pair_b.push_back(rises[k] + 6 * ns);
    }
    std::vector<double> events = pair_a;
    events.insert(events.end(), pair_b.begin(), pair_b.end());
    TdcCase copy = c;
    Waveform supply = [copy, events](double t) {
        double v = copy.start + copy.rate * t;
        for (double e : events)
            v += copy.event_v * std::clamp((t - e) / (100 * ps) + 0.5, 0.0, 1.0);
        return v;
    };
    auto toggling = [](const std::vector<double>& times) {
        std::vector<double> up, down;
        for (size_t i = 0; i < times.size(); ++i)
            (i % 2 ? down : up).push_back(times[i]);
        return clock(up, down, 20 * ps);
    };

    std::vector<double> tap_edges;
    for (double rise : rises)
        for (double entry : c.entries)
            tap_edges.push_back(rise + entry - 600 * ps);

    std::vector<std::string> names = {"v(ref)", "v(tap0)", "v(vtdc)", "v(xconverter.sa)"};
    std::vector<Waveform> waves = {from(clock(rises, falls)), from(toggling(tap_edges)), supply,
                                   from(toggling(pair_a))};
    if (c.with_pair_b) {
        names.push_back("v(xconverter.sb)");
        waves.push_back(from(toggling(pair_b)));
    }
    std::vector<Points> cells(8);
    for (int cell = 0; cell < 8; ++cell) {
        std::vector<double> passes;
        for (double rise : rises) {
            for (double entry : c.entries)
                passes.push_back(rise + entry + cell * c.step);
            if (cell == 0)
                for (double glitch : c.glitches)
                    passes.push_back(rise + glitch);
        }
        std::sort(passes.begin(), passes.end());
        cells[cell] = toggling(passes);
    }
    for (int cell = 0; cell < 8; ++cell) {
        names.push_back("v(xtdc.a" + std::to_string(cell) + ")");
        waves.push_back(from(cells[cell]));
    }
    for (int cell = 0; cell < 8; ++cell) {
        names.push_back("v(xtdc.b" + std::to_string(cell) + ")");
        Points chain = cells[cell];
        waves.push_back([chain](double t) { return vdd - linear(chain, t); });
    }
    return write_table(name, names, waves, end);
}

static void test_tdc_run()
{
    // five events in the eight periods of the window, 0.2 over the mean of 0.6 a period
    TdcCase base;
    std::string path = write_tdc("tdc_run.txt", base);
    Run result = run("tdc-run '" + path + "' --vdd 1.8 --density 0.15 --periods 8");
    expect("tdc-run edges", result, "edges", 32, 0);
    expect("tdc-run step", result, "step_ps", 100, 0.01);
    expect("tdc-run events", result, "events", 5, 0);
    expect("tdc-run event charge", result, "event_mv", 4, 0.001);
    expect("tdc-run raw drift", result, "drift_v_per_s", 5e4, 10);
    expect("tdc-run drift at the mean rate", result, "net_drift_v_per_s", 4e4, 10);
    expect("tdc-run start", result, "vtdc_start_v", 1.2 - 2e5 * 12 * ns + 4e-3, 1e-6);

    // a slower chain, and edges that start before the window or end after the next rising edge
    TdcCase slow = base;
    slow.step = 200 * ps;
    expect("tdc-run step doubled", run("tdc-run '" + write_tdc("tdc_run_slow.txt", slow) +
                                       "' --vdd 1.8 --density 0.15 --periods 8"),
           "step_ps", 200, 0.01);
    TdcCase stray = base;
    stray.entries = {5.2 * ns, 6.6 * ns, 7.4 * ns, 8.2 * ns, 9.0 * ns, 9.6 * ns};
    Run strays = run("tdc-run '" + write_tdc("tdc_run_stray.txt", stray) + "' --vdd 1.8 --density 0.15 --periods 8");
    expect("tdc-run stray edges left out", strays, "edges", 32, 0);
    expect("tdc-run stray edges step", strays, "step_ps", 100, 0.01);

    // the opening gate's front crosses cell 0 and back, and the next cell only with the next tap edge
    TdcCase front = base;
    front.glitches = {5.93 * ns, 6.01 * ns};
    Run fronts = run("tdc-run '" + write_tdc("tdc_run_front.txt", front) + "' --vdd 1.8 --density 0.15 --periods 8");
    expect("tdc-run gate front left out", fronts, "edges", 32, 0);
    expect("tdc-run gate front step", fronts, "step_ps", 100, 0.01);

    // a window without events, whose charge is unknown, prints no drift at the mean rate
    TdcCase quiet = base;
    quiet.counts = std::vector<int>(10, 0);
    Run silent = run("tdc-run '" + write_tdc("tdc_run_quiet.txt", quiet) + "' --vdd 1.8 --density 0.0625 --periods 1");
    expect("tdc-run quiet drift", silent, "drift_v_per_s", -2e5, 10);
    report("tdc-run quiet has no net drift", silent.out.find("net_drift") == std::string::npos, silent.out);

    // one event in every period against a mean of 0.96: the charge comes from the given gain
    TdcCase even = base;
    even.counts = std::vector<int>(10, 1);
    std::string regular = write_tdc("tdc_run_even.txt", even);
    double gain = 4e-3 / (vdd - (1.2 - 2e5 * 52 * ns + 5.4 * 4e-3));
    char gain_text[32];
    std::snprintf(gain_text, sizeof gain_text, "%.12g", gain);
    Run given = run("tdc-run '" + regular + "' --vdd 1.8 --density 0.24 --periods 8 --event-gain " + gain_text);
    expect("tdc-run given event charge", given, "event_given_mv", 4, 1e-4);
    expect("tdc-run drift with given charge", given, "net_drift_v_per_s", (0.016 - 0.32 * 4e-3) / (80 * ns), 10);
    Run unknown = run("tdc-run '" + regular + "' --vdd 1.8 --density 0.24 --periods 8");
    report("tdc-run even without gain has no net drift", unknown.status == 0 &&
           unknown.out.find("net_drift") == std::string::npos, unknown.out);
    expect("tdc-run even at the exact mean", run("tdc-run '" + regular + "' --vdd 1.8 --density 0.25 --periods 8"),
           "net_drift_v_per_s", 2e5, 10);
    expect_failure("tdc-run event gain out of range",
                   run("tdc-run '" + regular + "' --vdd 1.8 --density 0.24 --periods 8 --event-gain 2"));

    TdcCase idle = base;
    idle.entries = {};
    Run none = run("tdc-run '" + write_tdc("tdc_run_idle.txt", idle) + "' --vdd 1.8 --density 0.15 --periods 8");
    expect("tdc-run no edges", none, "edges", 0, 0);
    report("tdc-run no edges has no step", none.out.find("step_ps") == std::string::npos, none.out);

    expect_failure("tdc-run too few periods", run("tdc-run '" + path + "' --vdd 1.8 --density 0.15 --periods 10"),
                   "rising edges");
    TdcCase half = base;
    half.with_pair_b = false;
    expect_failure("tdc-run missing column", run("tdc-run '" + write_tdc("tdc_run_half.txt", half) +
                                                 "' --vdd 1.8 --density 0.15 --periods 8"),
                   "v(xconverter.sb)");
    expect_failure("tdc-run other table", run("tdc-run " + in_cases("measure_tdc_step_best_first.txt") +
                                              " --vdd 1.8 --density 0.15 --periods 8"));
    expect_failure("tdc-run density out of range", run("tdc-run '" + path + "' --vdd 1.8 --density 0 --periods 8"));
    expect_failure("tdc-run no periods", run("tdc-run '" + path + "' --vdd 1.8 --density 0.15"));
}

// mean vtdc over the window of eight periods from 12 to 92 ns: the start, the ramp's mean, every event
// before the window and each event in it for the share of the window after it
static double tdc_mean(const TdcCase& c)
{
    double events = 0;
    for (size_t k = 0; k < c.counts.size(); ++k)
        for (int n = 0; n < c.counts[k]; ++n) {
            double t = 2 * ns + k * 10 * ns + (n == 0 ? 1 : 6) * ns;
            events += t < 12 * ns ? 1 : t < 92 * ns ? (92 * ns - t) / (80 * ns) : 0;
        }
    return c.start + c.rate * 52 * ns + events * c.event_v;
}

static void test_tdc_settled()
{
    TdcCase low;
    low.counts = std::vector<int>(10, 1);
    low.start = 1.19;
    low.rate = -3.8e5;
    low.step = 110 * ps;
    TdcCase high = low;
    high.start = 1.21;
    high.rate = -4.2e5;
    high.step = 100 * ps;
    std::string below = write_tdc("tdc_below.txt", low), above = write_tdc("tdc_above.txt", high);
    double mean_low = tdc_mean(low), mean_high = tdc_mean(high);
    double slope = -4e4 / (mean_high - mean_low);
    std::string options = " --vdd 1.8 --density 0.25 --periods 8 --reach-mv 30";

    Run result = run("tdc-settled '" + below + "' --other '" + above + "'" + options);
    expect("tdc-settled level", result, "settled_v", (mean_low + mean_high) / 2, 1e-6);
    expect("tdc-settled slope", result, "drift_slope_per_s", slope, 10);
    expect("tdc-settled time", result, "settle_time_us", -1e6 / slope, 1e-3);
    expect("tdc-settled step", result, "settled_step_ps", 1 / (0.5 / 110 + 0.5 / 100), 0.001);
    expect("tdc-settled low run", result, "low_net_drift_v_per_s", 2e4, 10);
    Run swapped = run("tdc-settled '" + above + "' --other '" + below + "'" + options);
    expect("tdc-settled either order", swapped, "settled_v", (mean_low + mean_high) / 2, 1e-6);
    expect("tdc-settled either order step", swapped, "settled_step_ps", 1 / (0.5 / 110 + 0.5 / 100), 0.001);

    // both runs falling: the level lies below the low run by half their distance
    TdcCase fall_low = low, fall_high = high;
    fall_low.rate = -4.1e5;
    fall_high.rate = -4.3e5;
    std::string falling_low = write_tdc("tdc_falling_low.txt", fall_low);
    std::string falling_high = write_tdc("tdc_falling_high.txt", fall_high);
    double a = tdc_mean(fall_low), b = tdc_mean(fall_high);
    expect("tdc-settled below both runs",
           run("tdc-settled '" + falling_low + "' --other '" + falling_high + "'" + options), "settled_v",
           a - (-1e4) * (b - a) / (-3e4 - (-1e4)), 1e-6);
    expect_failure("tdc-settled beyond reach", run("tdc-settled '" + falling_low + "' --other '" + falling_high +
                                                   "' --vdd 1.8 --density 0.25 --periods 8 --reach-mv 5"),
                   "beyond the reach");
    Run aside = run("tdc-settled '" + falling_low + "' --other '" + falling_high +
                    "' --vdd 1.8 --density 0.25 --periods 8 --reach-mv 5 --event-gain 0.0068 --target-ps 105");
    expect("tdc-settled target beside a level beyond reach", aside, "target_v", a + 10.0 / 21 * (b - a), 1e-5);
    report("tdc-settled level beyond reach left out", aside.out.find("settled_v") == std::string::npos, aside.out);

    // a drift that rises with vtdc holds nothing
    TdcCase rise_low = low, rise_high = high;
    rise_low.rate = -4.2e5;
    rise_high.rate = -3.8e5;
    expect_failure("tdc-settled rising drift", run("tdc-settled '" + write_tdc("tdc_rising_low.txt", rise_low) +
                                                   "' --other '" + write_tdc("tdc_rising_high.txt", rise_high) +
                                                   "'" + options),
                   "holds no level");

    TdcCase idle = low;
    idle.entries = {};
    expect_failure("tdc-settled run without edges",
                   run("tdc-settled '" + below + "' --other '" + write_tdc("tdc_idle.txt", idle) + "'" + options),
                   "no edge");
    TdcCase off_low = low, off_high = high;
    off_low.step = off_high.step = 100 * ps;
    std::string uneven_low = write_tdc("tdc_uneven_low.txt", off_low), uneven_high = write_tdc("tdc_uneven_high.txt",
                                                                                              off_high);
    expect_failure("tdc-settled even periods off the mean",
                   run("tdc-settled '" + uneven_low + "' --other '" + uneven_high +
                       "' --vdd 1.8 --density 0.24 --periods 8 --reach-mv 30"),
                   "--event-gain");
    expect("tdc-settled even periods with a gain",
           run("tdc-settled '" + uneven_low + "' --other '" + uneven_high +
               "' --vdd 1.8 --density 0.24 --periods 8 --reach-mv 30 --event-gain 0.0068"),
           "drift_slope_per_s", (-4e4 - 0.32 * 0.0068 * (mean_low - mean_high) / (80 * ns)) / (mean_high - mean_low),
           10);
    // with the events of the base case, 0.2 over the mean in both runs, a step of 105 ps lies at 10/21 of the
    // way from the low run, where the net drift is 2e4 - 4e4 10/21 V/s
    TdcCase target_low = TdcCase(), target_high = TdcCase();
    target_low.start = 1.19;
    target_low.rate = -2.2e5;
    target_low.step = 110 * ps;
    target_high.start = 1.21;
    target_high.rate = -2.6e5;
    std::string aim_low = write_tdc("tdc_aim_low.txt", target_low), aim_high = write_tdc("tdc_aim_high.txt",
                                                                                          target_high);
    std::string aim = "tdc-settled '" + aim_low + "' --other '" + aim_high +
                      "' --vdd 1.8 --density 0.15 --periods 8 --reach-mv 30";
    double share = 10.0 / 21;
    Run aimed = run(aim + " --target-ps 105");
    expect("tdc-settled target level", aimed, "target_v",
           tdc_mean(target_low) + share * (tdc_mean(target_high) - tdc_mean(target_low)), 1e-5);
    expect("tdc-settled target density", aimed, "target_density",
           0.15 - (2e4 - 4e4 * share) * 10 * ns / (4 * 4e-3), 1e-6);
    expect("tdc-settled target event", aimed, "target_event_mv", 4, 1e-3);
    expect("tdc-settled level beside the target", aimed, "settled_v",
           (tdc_mean(target_low) + tdc_mean(target_high)) / 2, 1e-5);
    expect("tdc-settled shorter target", run(aim + " --target-ps 100"), "target_density",
           0.15 - (-2e4) * 10 * ns / (4 * 4e-3), 1e-6);
    expect_failure("tdc-settled target out of reach", run(aim + " --target-ps 200"), "beyond the reach");
    expect_failure("tdc-settled target without event charge",
                   run("tdc-settled '" + below + "' --other '" + above + "'" + options + " --target-ps 105"),
                   "no charge");
    expect_failure("tdc-settled one run", run("tdc-settled '" + below + "'" + options), "--other");
    expect_failure("tdc-settled garbled",
                   run("tdc-settled " + in_cases("measure_tdc_step_no_column.txt") + " --other '" + above + "'" +
                       options));
}

static void test_tdc_hold()
{
    // net drift 2e4 V/s against a fall of 2e6 /s leads 10 mV up, where the step is 1.18% shorter
    TdcCase held;
    held.counts = std::vector<int>(10, 1);
    held.rate = -3.8e5;
    std::string path = write_tdc("tdc_held.txt", held);
    std::string options = " --vdd 1.8 --density 0.25 --periods 8 --line-slope 0.0119";
    double shift = 100 * (1 - 1 / (1 + 100 * 0.0119 * 0.01));
    Run result = run("tdc-hold '" + path + "'" + options + " --slope -2e6 --tolerance-pct 2");
    expect("tdc-hold offset", result, "offset_mv", 10, 1e-3);
    expect("tdc-hold step shift", result, "step_shift_pct", shift, 1e-4);
    expect("tdc-hold level", result, "settled_v", tdc_mean(held) + 0.01, 1e-6);
    expect("tdc-hold step", result, "step_ps", 100, 0.01);
    expect("tdc-hold steeper slope", run("tdc-hold '" + path + "'" + options + " --slope -4e6 --tolerance-pct 2"),
           "offset_mv", 5, 1e-3);
    expect_failure("tdc-hold beyond tolerance", run("tdc-hold '" + path + "'" + options +
                                                    " --slope -2e6 --tolerance-pct 1"),
                   "does not hold");
    expect_failure("tdc-hold rising slope", run("tdc-hold '" + path + "'" + options + " --slope 2e6 --tolerance-pct 2"));
    expect_failure("tdc-hold falling line", run("tdc-hold '" + path + "' --vdd 1.8 --density 0.25 --periods 8 "
                                                "--line-slope -0.0119 --slope -2e6 --tolerance-pct 2"));
    expect_failure("tdc-hold no tolerance", run("tdc-hold '" + path + "'" + options + " --slope -2e6"));
}

// ring node between moving rails, crossing their middle exactly at each edge
static Waveform between_rails(const Points& unit, const Waveform& high, const Waveform& low)
{
    return [unit, high, low](double t) { return low(t) + (high(t) - low(t)) * linear(unit, t) / vdd; };
}

static Points ring(double end, const std::function<double(double)>& delay)
{
    std::vector<double> rises, falls;
    for (double t = 1 * ns; t < end; t += 1.6 * ns) {
        rises.push_back(t + delay(t));
        falls.push_back(t + 0.8 * ns + delay(t + 0.8 * ns));
    }
    return clock(rises, falls, 40 * ps);
}

static void test_kick()
{
    double end = 80 * ns;
    Waveform high = [](double t) { return 1.78 - 0.004 * std::sin(2 * pi * t / (6 * ns)); };
    Waveform low = [](double t) { return 0.003 * std::sin(2 * pi * t / (5 * ns)); };

    // edges after the event at 20 ns move by up to 0.9 ps late and 1.4 ps early (the fall at 37 ns), and by
    // 5 ps beyond the window, which must not count
    auto moved = [](double t) {
        if (t < 20 * ns)
            return 0.0;
        if (t > 70 * ns)
            return 5 * ps;
        if (std::fabs(t - 37 * ns) < 0.1 * ns)
            return -1.4 * ps;
        return 0.9 * ps * std::exp(-(t - 20 * ns) / (15 * ns));
    };
    Points still = ring(end, [](double) { return 0.0; });
    Points kicked = ring(end, moved);
    std::string skipped = write_table("kick_skipped.txt", {"v(p0)", "v(rail)", "v(ground)"},
                                      {between_rails(still, high, low), high, low}, end);
    std::string event = write_table("kick_event.txt", {"v(p0)", "v(rail)", "v(ground)"},
                                    {between_rails(kicked, high, low), high, low}, end);
    std::string rails = " --signal 'v(p0)' --high 'v(rail)' --low 'v(ground)' --from-ns 15 --to-ns 70 --name phase";
    Run result = run("kick '" + event + "' --other '" + skipped + "'" + rails);
    expect("kick largest magnitude", result, "phase_ps", 1.4, 0.03);
    expect("kick sign", result, "phase_signed_ps", -1.4, 0.03);
    expect("kick time of the largest", result, "phase_at_ns", 37, 0.01);
    expect("kick crossings in the window", result, "phase_crossings", 69, 0);
    Run swapped = run("kick '" + skipped + "' --other '" + event + "'" + rails);
    expect("kick runs swapped", swapped, "phase_ps", 1.4, 0.03);
    expect("kick runs swapped sign", swapped, "phase_signed_ps", 1.4, 0.03);
    expect("kick window to 60 ns", run("kick '" + event + "' --other '" + skipped + "' --signal 'v(p0)' --high "
                                       "'v(rail)' --low 'v(ground)' --from-ns 40 --to-ns 60 --name phase"),
           "phase_ps", 0.9 * std::exp(-20.2 / 15), 0.03);
    expect("kick same run", run("kick '" + event + "' --other '" + event + "'" + rails), "phase_ps", 0, 1e-9);

    // fixed level: the ring's own middle moves, so a fixed 0.89 V level reads the same edges later or earlier
    Run fixed = run("kick '" + event + "' --other '" + skipped + "' --signal 'v(p0)' --level 0.89 --from-ns 15 "
                    "--to-ns 70 --name output");
    expect("kick fixed level", fixed, "output_ps", 1.4, 0.05);

    // a glitch in the skipped run (a low pulse from 41.3 to 41.5 ns), and a run that ends inside the window
    std::vector<double> rises = {41.5 * ns}, falls = {41.3 * ns};
    for (double t = 1 * ns; t < end; t += 1.6 * ns) {
        rises.push_back(t);
        falls.push_back(t + 0.8 * ns);
    }
    Points glitch = clock(rises, falls, 40 * ps);
    std::string slipped = write_table("kick_slipped.txt", {"v(p0)", "v(rail)", "v(ground)"},
                                      {between_rails(glitch, high, low), high, low}, end);
    expect_failure("kick edge slipped", run("kick '" + event + "' --other '" + slipped + "'" + rails), "quarter");
    std::string short_run = write_table("kick_short.txt", {"v(p0)", "v(rail)", "v(ground)"},
                                        {between_rails(still, high, low), high, low}, 60 * ns);
    expect_failure("kick run too short", run("kick '" + event + "' --other '" + short_run + "'" + rails),
                   "no crossing after");
    expect_failure("kick missing column", run("kick '" + event + "' --other '" + skipped + "' --signal 'v(p1)' "
                                              "--high 'v(rail)' --low 'v(ground)' --from-ns 15 --to-ns 70 --name phase"),
                   "no column");
    expect_failure("kick garbled", run("kick " + in_cases("measure_kick_garbled.txt") + " --other '" + skipped + "'" +
                                       rails), "not a number");
    expect_failure("kick both levels", run("kick '" + event + "' --other '" + skipped + "'" + rails + " --level 0.9"));
    expect_failure("kick no level", run("kick '" + event + "' --other '" + skipped + "' --signal 'v(p0)' --from-ns 15 "
                                        "--to-ns 70 --name phase"));
    expect_failure("kick no other run", run("kick '" + event + "'" + rails), "missing --other");
}

int main(int argc, char** argv)
{
    if (!start_tests(argc, argv, "obeclk_measure"))
        return 2;

    test_wander();
    test_phase();
    test_power();
    test_spread();
    test_drift();
    test_residual();
    test_first_error();
    test_counts();
    test_ring_start();
    test_agreement();
    test_startup();
    test_tuning();
    test_tdc_step();
    test_band_step();
    test_elapsed();
    test_probe();
    test_tdc_run();
    test_tdc_settled();
    test_tdc_hold();
    test_kick();

    return finish_tests();
}
