#include "analysis.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "runs.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

static const double pi = std::acos(-1.0);
static std::string model, cases, scratch;
static int passed = 0, failed = 0;

static void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
    }
}

static void near(const std::string& name, double value, double expected, double tolerance)
{
    check(name, std::abs(value - expected) <= tolerance,
          "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

static void throws(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
        check(name, false, "no error raised");
    } catch (const std::exception&) {
        check(name, true);
    }
}

struct Run {
    int status;
    std::string out;
};

static Run run(const std::string& arguments)
{
    std::string out = scratch + "/stdout.txt";
    std::string command = "'" + model + "' " + arguments + " >'" + out + "' 2>/dev/null";
    int status = std::system(command.c_str());
    std::ifstream file(out);
    std::stringstream text;
    text << file.rdbuf();
    return {status, text.str()};
}

static bool has_figure(const std::string& out)
{
    return out.find(" = ") != std::string::npos;
}

// closed-loop transfer of a type-II loop, natural frequency fn and damping zeta
static std::complex<double> second_order(double f, double fn, double zeta)
{
    std::complex<double> s(0, f / fn);
    return (2 * zeta * s + 1.0) / (s * s + 2 * zeta * s + 1.0);
}

static void test_transfer()
{
    const double fn = 1e6, zeta = 0.7;
    std::vector<TransferPoint> points;
    for (double f = 50e3; f < 20e6; f *= std::pow(10.0, 1.0 / 48))
        points.push_back({f, second_order(f, fn, zeta)});
    double expected = fn * std::sqrt(1 + 2 * zeta * zeta + std::sqrt(std::pow(1 + 2 * zeta * zeta, 2) + 1));
    double low = std::abs(points.front().gain);
    near("bandwidth of a second-order loop", bandwidth_hz(points, low), expected, 0.01 * expected);

    double peak = 0;
    for (double f = 1e5; f < 1e7; f *= 1.0001)
        peak = std::max(peak, std::abs(second_order(f, fn, zeta)));
    near("peaking of a second-order loop", peaking_db(points, low), 20 * std::log10(peak / low), 0.02);

    std::vector<TransferPoint> reversed(points.rbegin(), points.rend());
    near("bandwidth with points in falling order", bandwidth_hz(reversed, low), expected, 0.01 * expected);
    near("peaking with points in falling order", peaking_db(reversed, low), 20 * std::log10(peak / low), 0.02);

    std::vector<TransferPoint> flat = {{1e5, 1.0}, {1e6, 0.9}, {1e7, 0.8}};
    near("no peak reads zero", peaking_db(flat, 1.0), 0, 1e-12);
    throws("a transfer that never falls 3 dB", [&] { bandwidth_hz(flat, 1.0); });
    throws("a transfer of one point", [&] { bandwidth_hz({{1e6, 1.0}}, 1.0); });
    throws("a transfer with no low-frequency gain", [&] { bandwidth_hz(points, 0); });
    std::vector<TransferPoint> garbled = points;
    garbled[5].gain = std::nan("");
    throws("a transfer with a gain that is not a number", [&] { bandwidth_hz(garbled, low); });
}

static void test_tone()
{
    std::vector<double> series(4000);
    for (size_t n = 0; n < series.size(); ++n)
        series[n] = 3 * std::sin(2 * pi * 0.01 * n + 0.5);
    std::complex<double> value = tone(series, 0.01);
    near("tone amplitude", std::abs(value), 3, 1e-9);
    near("tone phase, sine at +0.5 rad", std::arg(value), 0.5 - pi / 2, 1e-9);
    throws("tone of an empty series", [] { tone({}, 0.1); });
}

static void test_spectrum()
{
    const double rate = 100e6;
    std::vector<double> series(131072);
    for (size_t n = 0; n < series.size(); ++n)
        series[n] = 5 * std::sin(2 * pi * 1e6 * n / rate);
    double rms = integrated_rms(spectrum(series, rate, 32768), 10e3, 50e6);
    near("rms of a 1 MHz sine of amplitude 5", rms, 5 / std::sqrt(2.0), 0.02 * 5 / std::sqrt(2.0));

    for (size_t n = 0; n < series.size(); ++n)
        series[n] = 5 * std::sin(2 * pi * 2e3 * n / rate);
    check("a 2 kHz sine lies outside 10 kHz to 50 MHz",
          integrated_rms(spectrum(series, rate, 32768), 10e3, 50e6) < 0.05 * 5);

    std::mt19937_64 random(3);
    std::normal_distribution<double> gauss(0.0, 2.0);
    for (double& value : series)
        value = gauss(random);
    near("rms of white noise", integrated_rms(spectrum(series, rate, 32768), 10e3, 50e6), 2.0, 0.05 * 2.0);
    near("density of white noise", mean_density(spectrum(series, rate, 4096), 1e6, 40e6), 2 * 4.0 / rate,
         0.05 * 2 * 4.0 / rate);

    throws("a series shorter than one segment", [&] { spectrum(std::vector<double>(100, 0.0), rate, 4096); });
    std::vector<double> garbled(8192, 0.0);
    garbled[10] = std::nan("");
    throws("a series with a value that is not a number", [&] { spectrum(garbled, rate, 4096); });
    throws("a band with no bins", [&] { integrated_rms(spectrum(series, rate, 4096), 1, 2); });
}

static void test_lock_and_settling()
{
    std::vector<double> time;
    std::vector<bool> lock;
    for (int k = 0; k < 12; ++k) {
        time.push_back(k);
        lock.push_back((k >= 5 && k < 7) || k >= 9);
    }
    near("lock time is the rise that holds to the end", lock_time(time, lock), 9, 0);
    lock.back() = false;
    throws("lock lost at the end of the run", [&] { lock_time(time, lock); });
    throws("an empty lock series", [] { lock_time({}, {}); });
    throws("lock columns of different lengths", [] { lock_time({0, 1}, {true}); });

    std::vector<double> t, falling, rising, ringing;
    for (int k = 0; k < 10000; ++k) {
        t.push_back(0.01 * k);
        falling.push_back(1 + std::exp(-t.back() / 10));
        rising.push_back(1 - std::exp(-t.back() / 10));
        ringing.push_back(1 + std::exp(-t.back() / 10) * std::cos(t.back()));
    }
    double expected = 10 * std::log(1 / 0.08);
    near("settling of a decay from above", settling_time(t, falling, 1, 0.08), expected, 0.02);
    near("settling of a rise from below", settling_time(t, rising, 1, 0.08), expected, 0.02);
    double last_out = 0;
    for (size_t k = 0; k < t.size(); ++k)
        if (std::abs(ringing[k] - 1) > 0.08)
            last_out = t[k + 1];
    near("settling of a ringing approach", settling_time(t, ringing, 1, 0.08), last_out, 1e-9);
    throws("a value that never settles", [&] { settling_time(t, falling, 0, 0.08); });
    throws("an empty settling series", [] { settling_time({}, {}, 1, 0.08); });
}

static void test_worst()
{
    std::vector<std::pair<std::string, double>> cases = {{"a", 1}, {"b", 3}, {"c", 2}};
    check("worst of three", worst(cases).first == "b");
    std::vector<std::pair<std::string, double>> reversed(cases.rbegin(), cases.rend());
    check("worst of three in reverse order", worst(reversed).first == "b" && worst(reversed).second == 3);
    throws("worst of none", [] { worst({}); });
    throws("worst with a case that is not a number", [] { worst({{"a", 1}, {"b", std::nan("")}}); });
}

static void test_probe_lead()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    p.probe_lead_ps = {{{-0.4, 0.7}, {3, -5}}};
    ProbeLead lead(p);
    near("no probe, no lead", lead.after(20, 20), 0, 0);
    near("no lead inside a probe toward the faster band", lead.after(19, 20), 0, 0);
    near("lead at the end of a one-cycle probe toward the faster band", lead.after(20, 20), 3, 0);
    near("no lead on the cycle after", lead.after(20, 20), 0, 0);
    lead.after(19, 20);
    lead.after(19, 20);
    near("lead at the end of a two-cycle probe toward the faster band", lead.after(20, 20), -5, 0);
    lead.after(21, 20);
    near("lead at the end of a one-cycle probe toward the slower band", lead.after(20, 20), -0.4, 0);
    lead.after(21, 20);
    lead.after(21, 20);
    near("lead at the end of a two-cycle probe toward the slower band", lead.after(20, 20), 0.7, 0);
    near("a hop moves the pins with the held band and takes no lead", lead.after(21, 21), 0, 0);

    Parameters read = read_parameters(cases + "/model_nominal.params");
    check("the lead is read for each side and length",
          read.probe_lead_ps[1][0] != read.probe_lead_ps[1][1] && read.probe_lead_ps[0][0] != read.probe_lead_ps[1][0]);
    throws("a figure file without a probe lead", [] { read_parameters(cases + "/model_missing_probe.params"); });
    throws("a probe lead out of range", [] { read_parameters(cases + "/model_probe_out_of_range.params"); });
    Parameters trajectory = read_parameters(cases + "/model_trajectory.params", Use::trajectory);
    check("a trajectory takes no lead", trajectory.probe_lead_ps[0][0] == 0 && trajectory.probe_lead_ps[1][1] == 0);
}

static void test_parameters()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    check("nominal parameters cover 64 bands", p.dco_period.size() == 64);
    for (const char* name : {"model_garbled_number.params", "model_missing_scalar.params",
                             "model_unknown_line.params", "model_missing_band.params",
                             "model_repeated_tap.params", "model_window_count.params"})
        throws(std::string("parameter file ") + name, [&] { read_parameters(cases + "/" + name); });
    throws("a parameter file that is missing", [] { read_parameters(cases + "/no_such.params"); });

    LoopOptions options;
    Loop loop(p, options);
    near("window count at 150 ps with a 100 ps step", loop.window_count(150, 100), 1, 0);
    near("window count at 150 ps with a 50 ps step", loop.window_count(150, 50), 3, 0);
    near("a late edge reads zero", loop.window_count(-10, 100), 0, 0);
    Parameters dropping = p;
    dropping.tdc_window.push_back({900, 3});
    Loop scanned(dropping, options);
    near("a window scan that ends on the falling edge keeps its peak", scanned.window_count(950, 100), 8, 0);
    near("tdc step at 1.15 V", loop.step_ps(1.15), 100, 0.01);

    // cells from the ss window scan of the loop bench, 344 ps of insertion delay before the first cell
    Parameters slow = p;
    slow.tdc_window = {{-157.9, 0}, {443.7, 1}, {556.2, 2}, {656.2, 3}, {756.2, 4},
                       {856.2, 5}, {953.1, 6}, {1056.2, 7}, {1153.1, 8}};
    Loop delayed(slow, options);
    near("cells passed by a start of 600 ps", delayed.tdc_sample(600, 1597, 100), 0x03, 0);
    near("cells passed by a start of 1400 ps", delayed.tdc_sample(1400, 1597, 100), 0xFC, 0);
    near("a start inside the insertion delay reads the last falling edge", delayed.tdc_sample(66, 1597, 100), 0xE0, 0);
    near("the same start with a 50 ps step", delayed.tdc_sample(66, 1597, 50), 0x00, 0);
    near("a stalled chain samples nothing", delayed.tdc_sample(600, 1597, tdc_step_ps(slow, 0.1)), 0, 0);

    // beyond the rows 1/step runs on linearly, where a straight line in the step would give 75 and 150 ps
    Parameters two_rows = p;
    two_rows.tdc_step = {{1.0, 125}, {1.1, 100}};
    near("step above the top row", tdc_step_ps(two_rows, 1.2), 1 / 0.012, 0.01);
    near("step below the bottom row", tdc_step_ps(two_rows, 0.9), 1 / 0.006, 0.01);
    near("step between the rows", tdc_step_ps(two_rows, 1.05), 112.5, 1e-9);
    near("vtdc of a step above the table", vtdc_for_step(two_rows, 1 / 0.012), 1.2, 1e-9);
    near("vtdc of a step below the table", vtdc_for_step(two_rows, 1 / 0.006), 0.9, 1e-9);
    check("no step below the chain's threshold", std::isinf(tdc_step_ps(two_rows, 0.5)));
    near("a stalled chain reads no cells", loop.window_count(500, tdc_step_ps(two_rows, 0.5)), 0, 0);
    throws("a step of zero", [&] { vtdc_for_step(two_rows, 0); });

    // the event model settles where its own closed form says, which the table rows were made from
    for (const auto& row : p.conv_settled)
        near("settled vtdc at density " + std::to_string(row.first), settled_vtdc(p, row.first, p.vdd), row.second,
             0.002);
    for (double density : {0.1, 0.5})
        near("event model against its closed form at density " + std::to_string(density),
             event_settled_vtdc(p, density, p.vdd), settled_vtdc(p, density, p.vdd), 0.005);
    near("density for the settled vtdc", density_for_vtdc(p, settled_vtdc(p, 0.3, p.vdd), p.vdd), 0.3, 1e-9);
}

// free-running ring phase against L(f) = L0 (f0 / f)^2 (1 + fc / f)
static void test_ring_noise()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    auto measured = [&](const Parameters& q, double low, double high) {
        RingNoise noise(q, q.temp, 9);
        std::vector<double> phase(1 << 20);
        double time = 0;
        for (double& value : phase) {
            time += noise.timing_s(reference_period_s);
            value = 2 * pi * 625e6 * time;
        }
        double sum = 0;
        int bins = 0;
        for (const auto& bin : spectrum(phase, 1 / reference_period_s, 32768))
            if (bin.first >= low && bin.first <= high) {
                double f = bin.first;
                sum += bin.second / 2 * (f / 1e6) * (f / 1e6) / (1 + q.ring_flicker_corner_hz / f);
                ++bins;
            }
        return 10 * std::log10(sum / bins);
    };
    Parameters white = p;
    white.ring_flicker_corner_hz = 0;
    near("white ring noise at 1 MHz", measured(white, 0.8e6, 1.25e6), p.ring_white_dbc, 1);
    near("ring noise with flicker at 100 kHz", measured(p, 80e3, 125e3), p.ring_white_dbc, 1);
    Parameters hot = white;
    hot.temp = 27;
    RingNoise cold(hot, -40, 9), warm(hot, 125, 9);
    double cold_sum = 0, warm_sum = 0;
    for (int n = 0; n < 100000; ++n) {
        cold_sum += std::pow(cold.timing_s(reference_period_s), 2);
        warm_sum += std::pow(warm.timing_s(reference_period_s), 2);
    }
    near("ring noise power follows absolute temperature", warm_sum / cold_sum, 398.15 / 233.15, 0.05);
}

// a locked loop runs at exactly FCW times the reference, and the event converter settles at its closed form
static void test_locked_loop()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    for (double fcw : {5.6, 7.2}) {
        std::vector<double> phase = locked_phase_series(p, fcw, p.temp, 4000, 5, false);
        double drift = (phase.back() - phase.front()) / (phase.size() - 1);
        near("mean output phase drift per cycle at FCW " + std::to_string(fcw), drift, 0, 0.05);
    }

    // in reset the converter is idle and the ring stopped, so vtdc decays through the bleed alone
    LoopOptions idle;
    idle.vtdc_start = 1.2;
    Loop stopped(p, idle);
    stopped.step();
    stopped.step();
    double bleed_only = 1.2 * std::exp(-2 * reference_period_s * p.conv_bleed_ms * 1e-3 / (p.conv_decap_pf * 1e-12));
    near("vtdc in reset decays through the bleed alone", stopped.step().vtdc, bleed_only, 1e-6);

    // edges before the ring runs have no period and stay out of the step ratio
    double calibration = calibration_us(p);
    check("calibration time from the reset supply code", std::isfinite(calibration) && calibration > 0 &&
                                                              calibration < 1000, std::to_string(calibration));

    Presets presets = find_presets(p, 6.25, {p.vdd, p.temp});
    check("preset band for 625 MHz", std::abs(dco_period_ps(p, presets.band, presets.fine, {p.vdd, p.temp}, 1) -
                                              1600) < 1);
}

// 1/step of these two rows reaches zero at 0.6 V, and a preset start from 0.1 V runs with the chain stalled
static void test_stalled_chain()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    p.tdc_step = {{1.0, 125}, {1.1, 100}};
    Presets presets = find_presets(p, 6.25, {p.vdd, p.temp});
    LoopOptions options;
    options.vtdc_start = 0.1;
    Loop loop(p, options);
    for (const auto& write : start_writes(6.25, presets, reg::enable | reg::preset_start | reg::calibration |
                                                             reg::substep_dither, 0, true))
        loop.write(write.first, write.second);
    int stalled = 0, counted_below = 0, counted_above = 0;
    try {
        for (int cycle = 0; cycle < 3000; ++cycle) {
            Edge edge = loop.step();
            if (edge.period_ps <= 0)
                continue;
            if (edge.vtdc < 0.6) {
                ++stalled;
                counted_below += edge.count != 0;
            } else {
                counted_above += edge.count != 0;
            }
        }
        check("edges with the chain stalled", stalled >= 5, std::to_string(stalled));
        check("a stalled chain reads code 0", counted_below == 0, std::to_string(counted_below));
        check("the chain reads again once vtdc passes its threshold", counted_above > 100,
              std::to_string(counted_above));
    } catch (const std::exception& error) {
        check("a run below the chain's threshold goes on", false, error.what());
    }
}

// the reset codes come from the RTL, known here as the register table gives them
static void test_reset_values()
{
    near("PRESET_SUPPLY after reset", reset_values().preset_supply, 768, 0);
    near("SUPPLY after reset, following PRESET_SUPPLY until enable", reset_values().supply, 768, 0);
    near("dither weight after reset", reset_values().weight, 64 << 8, 0);
    check("presets default to the reset codes", Presets{}.supply == 768 && Presets{}.weight == (64 << 8));
}

// the weight preset is the least-squares slope of the measured dither shares, in Q8.8 of 1/4096 of a period
static void test_preset_weight()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    auto weight = [&](std::array<double, 4> shares) {
        Parameters q = p;
        q.tdc_dither = shares;
        return preset_weight(q);
    };
    near("weight of quarter steps", weight({0, 0.25, 0.5, 0.75}), 64 << 8, 0);
    near("weight of 0.3 step a code", weight({0, 0.3, 0.6, 0.9}), 19661, 0);
    near("weight of 0.2 step a code", weight({0, 0.2, 0.4, 0.6}), 13107, 0);
    near("weight of an uneven span", weight({0, 0.27, 0.55, 0.81}), std::round(0.271 * 65536), 0);
    near("weight clamped at 80", weight({0, 0.4, 0.8, 1.2}), 80 << 8, 0);
    near("weight of a reversed share clamped at 48", weight({0, -0.25, -0.5, -0.75}), 48 << 8, 0);

    Parameters q = p;
    q.tdc_dither = {0, 0.3, 0.6, 0.9};
    Writes writes = start_writes(6.25, find_presets(q, 6.25, {q.vdd, q.temp}), reg::enable, 0, true);
    bool paged = false, written = false;
    for (const auto& write : writes) {
        if (write.first == reg::control)
            paged = (write.second & reg::page) != 0;
        else if (paged && write.first == reg::dither_weight && write.second == 19661)
            written = true;
    }
    check("the preset start writes the weight on page 1", written);

    LoopOptions options;
    options.vtdc_start = settled_vtdc(q, 0.2, q.vdd);
    Loop loop(q, options);
    for (const auto& write : writes)
        loop.write(write.first, write.second);
    for (int cycle = 0; cycle < 40; ++cycle)
        loop.step();
    loop.write(reg::control, reg::enable | reg::page);
    loop.read(reg::dither_weight);
    Edge edge;
    for (int cycle = 0; cycle < 3; ++cycle)
        edge = loop.step();
    near("weight in use after the preset start, read back", edge.read_data, 19661, 0);
}

static void test_program()
{
    std::string nominal = cases + "/model_nominal.params";
    Run missing = run("figures --params " + cases + "/no_such.params");
    check("figures without a parameter file fail", missing.status != 0 && !has_figure(missing.out));
    Run garbled = run("figures --params " + cases + "/model_garbled_number.params");
    check("figures with a garbled parameter file fail", garbled.status != 0 && !has_figure(garbled.out));
    Run unknown = run("figures --params " + nominal + " --cycles 3");
    check("an unknown option fails", unknown.status != 0);

    // the model bench's rows, in order, and none of the drift bench's
    Run figures = run("figures --params " + nominal);
    std::istringstream figure_lines(figures.out);
    std::string figure_line, names;
    while (std::getline(figure_lines, figure_line))
        if (figure_line.rfind("model.", 0) == 0)
            names += figure_line.substr(0, figure_line.find(" = ")) + " ";
    check("figures gives the model bench's five rows alone",
          figures.status == 0 &&
              names == "model.bandwidth_mhz model.peaking_db model.jitter_ps model.lock_us model.calibration_us ");
    Run bad_registers = run("trajectory --params " + nominal + " --registers " + cases +
                            "/model_registers_garbled.hex --cycles 300");
    check("a garbled register file fails", bad_registers.status != 0);
    Run no_supply = run("trajectory --params " + nominal + " --registers " + cases +
                        "/model_registers_no_supply.hex --cycles 300");
    check("a register file without a supply code fails", no_supply.status != 0 && no_supply.out.empty());
    Run bad_cycles = run("trajectory --params " + nominal + " --registers " + cases +
                         "/model_registers_quarter.hex --cycles 3x");
    check("a garbled cycle count fails", bad_cycles.status != 0 && bad_cycles.out.empty());

    // a quarter period late at the start, settled at the end
    Run trajectory = run("trajectory --params " + nominal + " --registers " + cases +
                         "/model_registers_quarter.hex --cycles 600");
    std::istringstream lines(trajectory.out);
    std::string header, line;
    std::getline(lines, header);
    double lowest = 0, last = 0, reference_lowest = 0, reference_last = 0;
    int rows = 0;
    while (std::getline(lines, line)) {
        double cycle, time, error, reference;
        if (std::sscanf(line.c_str(), "%lf %lf %lf %lf", &cycle, &time, &error, &reference) == 4) {
            lowest = std::min(lowest, error);
            last = error;
            if (cycle > 20)
                reference_lowest = std::min(reference_lowest, reference);
            reference_last = reference;
            ++rows;
        }
    }
    check("trajectory runs", trajectory.status == 0 && header == "cycle time_ns phase_ps reference_error_ps" && rows > 500);
    check("trajectory starts a quarter period late", lowest < -300 && lowest > -700, std::to_string(lowest));
    near("trajectory ends at its reference", last, 0, 1e-9);
    // the alignment reads the TDC with that 88 ps step, and the window has a gap before the tap's falling edge
    near("a quarter period behind the logic's prediction after alignment", reference_lowest, -400, 120);
    near("close to the logic's prediction at the end", reference_last, 0, 60);
}

// twenty fixed seeds for each way the supply ramps, toward the far end and both ways from the middle
static void test_drift_cases()
{
    Parameters p = read_parameters(cases + "/model_nominal.params");
    for (double vdd : {1.71, 1.8, 1.89}) {
        p.vdd = vdd;
        std::vector<DriftCase> list = drift_case_list(p);
        int rising = 0, falling = 0;
        std::set<std::pair<double, uint64_t>> distinct;
        for (const DriftCase& drift : list) {
            rising += drift.vdd_step == 0.09;
            falling += drift.vdd_step == -0.09;
            distinct.insert({drift.vdd_step, drift.seed});
        }
        bool middle = vdd == 1.8;
        check("drift cases at " + std::to_string(vdd) + " V",
              distinct.size() == list.size() && rising == (vdd < 1.8 || middle ? 20 : 0) &&
                  falling == (vdd > 1.8 || middle ? 20 : 0),
              std::to_string(rising) + " rising, " + std::to_string(falling) + " falling");
    }
}

// tables at 27, -40 and 125 C with known answers halfway between the corner and either end
static void test_temperature_tables()
{
    Parameters p = read_parameters(cases + "/model_temperatures.params", Use::trajectory);
    check("three measured temperatures in rising order",
          p.temperatures.size() == 3 && p.temperatures[0].temp == -40 && p.temperatures[1].temp == 27 &&
              p.temperatures[2].temp == 125);

    // 76 C lies halfway from 27 to 125 C, -6.5 C halfway from -40 to 27 C
    near("period halfway to the hot end", dco_period_ps(p, 21, 0, {1.8, 76}, 1), 1638.315, 1e-6);
    near("period halfway to the cold end", dco_period_ps(p, 21, 0, {1.8, -6.5}, 1), 1538.315, 1e-6);
    near("period at the corner's own temperature", dco_period_ps(p, 21, 128, {1.8, 27}, 1), 1607.43, 1e-6);
    near("period at the hot end, linear in fine", dco_period_ps(p, 21, 51, {1.8, 125}, 1), 1712, 1e-6);
    near("period at 10 mV above the corner's supply", dco_period_ps(p, 21, 0, {1.81, 76}, 1), 1638.315 / 1.01, 1e-6);

    near("step halfway to the hot end", tdc_step_ps(p, 1.05, 76), 123.75, 1e-9);
    near("step at the cold end", tdc_step_ps(p, 1.05, -40), 90, 1e-9);
    near("step at the corner's own temperature", tdc_step_ps(p, 1.05, 27), 112.5, 1e-9);
    near("step beyond the rows halfway to the cold end", tdc_step_ps(p, 1.2, -6.5), 75, 1e-9);
    near("vtdc of a 100 ps step halfway to the hot end", vtdc_for_step(p, 100, 76), 1.15, 1e-9);
    near("vtdc of a 100 ps step at the cold end", vtdc_for_step(p, 100, -40), 1.0, 1e-9);
    near("vtdc of a 100 ps step at the corner", vtdc_for_step(p, 100, 27), 1.1, 1e-9);

    near("dither share halfway to the cold end", dither_share(p, 2, -6.5), 0.45, 1e-12);
    near("dither share at the hot end", dither_share(p, 3, 125), 0.9, 1e-12);
    near("dither weight at the hot end", preset_weight(p, 125), 19661, 0);
    Converter hot = converter_at(p, 76);
    near("event share halfway to the hot end", hot.event_share, 0.0069, 1e-12);
    near("bleed halfway to the hot end", hot.bleed_ms, 0.0352, 1e-12);
    near("capacitance halfway to the hot end", hot.decap_pf, 305, 1e-9);
    near("chain load halfway to the hot end", hot.load_ms, 0.0615, 1e-12);
    near("density for a vtdc, on the hot tables", density_for_vtdc(p, settled_vtdc(p, 0.3, 1.8, 125), 1.8, 125), 0.3,
         1e-9);
    check("settled vtdc moves with the tables",
          std::abs(settled_vtdc(p, 0.3, 1.8, 125) - settled_vtdc(p, 0.3, 1.8, -40)) > 0.05);

    // the loop reads the converter at its own temperature: a stopped ring at 125 C decays through that bleed
    LoopOptions options;
    options.vtdc_start = 1.2;
    options.conditions = [](double) { return Conditions{1.8, 125}; };
    Loop stopped(p, options);
    stopped.step();
    stopped.step();
    near("vtdc in reset at 125 C decays through the hot bleed", stopped.step().vtdc,
         1.2 * std::exp(-2 * reference_period_s * 0.05e-3 / 310e-12), 1e-9);

    for (const char* name : {"model_temperatures_missing.params", "model_temperatures_garbled.params",
                             "model_temperatures_repeated.params", "model_temperatures_tap.params"})
        throws(std::string("parameter file ") + name, [&] { read_parameters(cases + "/" + name, Use::trajectory); });
    Run alone = run("drift --params " + cases + "/model_nominal.params");
    check("drift on the corner's temperature alone fails", alone.status != 0 && !has_figure(alone.out));
}

struct Series {
    std::string header;
    std::vector<double> cycle, phase, error;
};

static Series series(const std::string& out)
{
    Series result;
    std::istringstream lines(out);
    std::getline(lines, result.header);
    std::string line;
    while (std::getline(lines, line)) {
        double cycle, time, phase, reference;
        if (std::sscanf(line.c_str(), "%lf %lf %lf %lf", &cycle, &time, &phase, &reference) == 4) {
            result.cycle.push_back(cycle);
            result.phase.push_back(phase);
            result.error.push_back(reference);
        }
    }
    return result;
}

// the loop bench's comparisons: a trajectory-only parameter file, the settled mean, the twin run and the start vtdc
static void test_trajectory_options()
{
    std::string params = cases + "/model_trajectory.params";
    std::string quarter = " --registers " + cases + "/model_registers_quarter.hex";
    std::string aligned = cases + "/model_registers_aligned.hex";
    Parameters p = read_parameters(params, Use::trajectory);
    check("a trajectory file holds one band", p.dco_period.size() == 1 && p.dco_period.count(21));
    throws("a trajectory file is not enough for the figures", [&] { read_parameters(params); });
    throws("a trajectory file still needs its converter",
           [&] { read_parameters(cases + "/model_trajectory_no_bleed.params", Use::trajectory); });

    Series settled = series(run("trajectory --params " + params + quarter + " --cycles 600 --settled 64").out);
    double mean = 0, at_last = 0;
    for (size_t k = settled.phase.size() - 64; k < settled.phase.size(); ++k)
        mean += settled.phase[k] / 64;
    Series last = series(run("trajectory --params " + params + quarter + " --cycles 600").out);
    for (size_t k = 0; k < last.phase.size(); ++k)
        at_last = std::max(at_last, std::abs(last.phase[k] - settled.phase[k]));
    check("trajectory on a trajectory file", settled.header == "cycle time_ns phase_ps reference_error_ps" &&
                                                 settled.phase.size() > 500);
    near("mean of the last 64 edges against itself", mean, 0, 1e-3);
    check("the settled mean and the last edge differ as references", at_last > 0.01, std::to_string(at_last));

    // runs agree until the first tracked edge, then the quarter-period run moves early toward its twin
    Series twin = series(run("trajectory --params " + params + quarter + " --cycles 200 --twin " + aligned +
                             " --start-ps 400").out);
    check("twin series made", twin.phase.size() > 150);
    if (twin.phase.size() > 150) {
        near("the twin series starts at the start error", twin.phase.front(), -400, 1e-6);
        // the reset supply code leaves the step near 88 ps, so the quantiser holds the runs up to a step apart
        near("the twin series ends near zero", twin.phase.back(), 0, 100);
    }
    Series same = series(run("trajectory --params " + params + quarter + " --cycles 200 --twin " + cases +
                             "/model_registers_quarter.hex --start-ps 0").out);
    double largest = 0;
    for (double value : same.phase)
        largest = std::max(largest, std::abs(value));
    check("a run against itself is zero", !same.phase.empty() && largest < 1e-9, std::to_string(largest));

    // the settled vtdc of the written code is the default start
    char start[32];
    std::snprintf(start, sizeof start, "%.9f", settled_vtdc(p, 0x2A0 / 4096.0, p.vdd));
    Series given = series(run("trajectory --params " + params + quarter + " --cycles 300 --vtdc " + start).out);
    Series own = series(run("trajectory --params " + params + quarter + " --cycles 300").out);
    double apart = 0;
    for (size_t k = 0; k < std::min(given.phase.size(), own.phase.size()); ++k)
        apart = std::max(apart, std::abs(given.phase[k] - own.phase[k]));
    check("the default start vtdc is the settled one", !own.phase.empty() && own.phase.size() == given.phase.size() &&
                                                          apart < 0.01, std::to_string(apart));
    Series low = series(run("trajectory --params " + params + quarter + " --cycles 300 --vtdc 0.9").out);
    double moved = 0;
    for (size_t k = 0; k < std::min(low.phase.size(), own.phase.size()); ++k)
        moved = std::max(moved, std::abs(low.phase[k] - own.phase[k]));
    check("a low start vtdc moves the trajectory", moved > 1, std::to_string(moved));

    for (const std::string& wrong : {quarter + " --cycles 300 --vtdc -1", quarter + " --cycles 300 --vtdc 1.1x",
                                     quarter + " --cycles 300 --settled 0", quarter + " --cycles 300 --settled 301",
                                     quarter + " --cycles 300 --twin " + aligned,
                                     quarter + " --cycles 300 --twin " + aligned + " --start-ps 400 --settled 64"}) {
        Run failed = run("trajectory --params " + params + wrong);
        check("trajectory refuses" + wrong, failed.status != 0 && failed.out.empty());
    }
    // the ring's first tap 0 edge 3 ns after the start edge, against the logic delay of 0.7 ns
    Writes writes = read_register_file(cases + "/model_registers_quarter.hex");
    auto first_phase = [&](double ring_start_ps) {
        LoopOptions options;
        options.ring_noise = false;
        options.vtdc_start = 1.15;
        options.ring_start_ps = ring_start_ps;
        Loop loop(p, options);
        for (const auto& write : writes)
            loop.write(write.first, write.second);
        for (int cycle = 0; cycle < 100; ++cycle) {
            Edge edge = loop.step();
            if (edge.ring_phase > 0)
                return edge.ring_phase;
        }
        return 0.0;
    };
    double period_s = dco_period_ps(p, 21, 128, {p.vdd, p.temp}, 1) * 1e-12;
    near("ring phase at the first edge after a late start", first_phase(3000), 7e-9 / period_s, 1e-9);
    near("ring phase at the first edge after the logic delay", first_phase(-1), 9.3e-9 / period_s, 1e-9);
    for (const char* wrong : {" --ring-start-ps -5", " --ring-start-ps 10000", " --ring-start-ps 3e"}) {
        Run failed = run("trajectory --params " + params + quarter + " --cycles 300" + wrong);
        check(std::string("trajectory refuses") + wrong, failed.status != 0 && failed.out.empty());
    }

    // Eight writes on twelve load edges put the control write on the first reference edge, 14 cycles before the
    // reference-clocked loader's. The logic's errors agree edge by edge until vtdc, which drifts while the
    // reference-clocked loader writes, moves a TDC code.
    Series loaded = series(run("trajectory --params " + params + quarter + " --cycles 286 --settled 64 --preload-edges 12").out);
    Series clocked = series(run("trajectory --params " + params + quarter + " --cycles 300 --settled 64").out);
    double shifted = loaded.error.size() > 5 && clocked.error.size() > 5 ? 0 : 1e9;
    for (size_t k = 0; shifted < 1e9 && k < 5; ++k)
        shifted = std::max({shifted, std::abs(loaded.error[k] - clocked.error[k]),
                            std::abs(loaded.cycle[k] + 14 - clocked.cycle[k])});
    check("preloaded registers start the same run 14 cycles early", shifted < 1e-9, std::to_string(shifted));
    Series early = series(run("trajectory --params " + params + quarter + " --cycles 286 --settled 64 --preload-edges 11").out);
    check("a control write on the load clock moves the run", !early.phase.empty() && early.cycle.front() != loaded.cycle.front(),
          early.phase.empty() ? "no series" : std::to_string(early.cycle.front()));
    for (const char* wrong : {" --preload-edges -1", " --preload-edges 2x", " --preload-edges 5000"}) {
        Run failed = run("trajectory --params " + params + quarter + " --cycles 300" + wrong);
        check(std::string("trajectory refuses") + wrong, failed.status != 0 && failed.out.empty());
    }

    Run far = run("trajectory --params " + cases + "/model_trajectory_far_band.params" + quarter + " --cycles 300");
    check("a band outside the table stops the trajectory", far.status != 0 && far.out.empty());
}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: obeclk_model_test MODEL CASES SCRATCH\n");
        return 2;
    }
    model = argv[1];
    cases = argv[2];
    scratch = argv[3];
    std::system(("mkdir -p '" + scratch + "'").c_str());

    try {
        test_transfer();
        test_tone();
        test_spectrum();
        test_lock_and_settling();
        test_worst();
        test_parameters();
        test_probe_lead();
        test_ring_noise();
        test_locked_loop();
        test_stalled_chain();
        test_reset_values();
        test_preset_weight();
        test_program();
        test_trajectory_options();
        test_temperature_tables();
        test_drift_cases();
    } catch (const std::exception& error) {
        std::printf("FAIL unexpected error: %s\n", error.what());
        ++failed;
    }
    std::printf("model: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
