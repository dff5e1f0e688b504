#include "harness.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

// ring noise
// isf(x) = a sin(2 pi x) + b in rad/C, one device with white density w and flicker k/f at every
// phase, so the white level is 8 (a^2/2 + b^2) w / (2 omega^2) and the corner b^2 k / ((a^2/2 + b^2) w)
static const double period = 1.6e-9, charge = 5e-15, band_low = 1e6, band_high = 2e6;
static const double a = 3e12, b = 1e12, white = 1e-22, flicker = 2e-16;

struct Ring {
    std::string kicks, noise;
};

static Ring ring_files(const std::string& name, int count, bool swap_edges, double flicker_share = 1,
                       int wrapped = -1, double jump = 0)
{
    std::ostringstream kicks, noise;
    kicks.precision(15);
    noise.precision(15);
    double rise = 3e-9, start = 10e-9, shift = 0;
    kicks << "ring " << period << " " << rise << " " << charge << "\nbaseline 0\n";
    for (int j = 0; j < count; ++j) {
        double time = start + j * (3 * period + period / count);
        double phase = std::fmod((time - rise) / period, 1.0);
        double gamma = a * std::sin(2 * pi * phase) + b;
        shift += -gamma * charge * period / (2 * pi);
        if (j == wrapped)
            shift += jump;
        double reference = time + 2 * period + 0.3e-9, kicked = reference + shift + (j == wrapped ? period : 0);
        if (swap_edges)
            std::swap(reference, kicked);
        kicks << "kick " << time << " " << reference << " " << kicked << "\n";
        double flicker_power = flicker * flicker_share * std::log(band_high / band_low);
        double total = std::sqrt(white * (band_high - band_low) + flicker_power);
        noise << "point " << time << "\n";
        noise << "onoise_total = " << total << "\n";
        noise << "onoise_total.m.xstage.xna.msky130_fd_pr__nfet_01v8 = " << total << "\n";
        noise << "onoise_total.m.xstage.xna.msky130_fd_pr__nfet_01v8.1overf = " << std::sqrt(flicker_power) << "\n";
        noise << "onoise_total.m.xstage.xna.msky130_fd_pr__nfet_01v8.id = " << total * 0.9 << "\n";
    }
    return {write_text(name + "_kicks.txt", kicks.str()), write_text(name + "_noise.txt", noise.str())};
}

static std::string ring_arguments(const Ring& files)
{
    return "ring-noise --kicks '" + files.kicks + "' --noise '" + files.noise +
           "' --band-low 1e6 --band-high 2e6 --nodes 8 --offset 1e6";
}

static void test_ring_noise()
{
    double omega = 2 * pi * 1e6;
    double white_level = 10 * std::log10(8 * (a * a / 2 + b * b) * white / (2 * omega * omega));
    double corner = b * b * flicker / ((a * a / 2 + b * b) * white);

    Ring plain = ring_files("ring", 24, false);
    Run result = run(ring_arguments(plain));
    expect("ring white level", result, "ring_white_dbc", white_level, 0.1);
    expect("ring flicker corner", result, "ring_flicker_corner_hz", corner, 0.02 * corner);
    expect("ring isf rms", result, "isf_rms_rad_per_fc", std::sqrt(a * a / 2 + b * b) * 1e-15, 0.01 * a * 1e-15);
    expect("ring isf mean", result, "isf_mean_rad_per_fc", b * 1e-15, 0.01 * b * 1e-15);

    // swapped edges flip the sign of the sensitivity but not the noise
    Run swapped = run(ring_arguments(ring_files("ring_swapped", 24, true)));
    expect("ring swapped edges, mean", swapped, "isf_mean_rad_per_fc", -b * 1e-15, 0.01 * b * 1e-15);
    expect("ring swapped edges, white", swapped, "ring_white_dbc", white_level, 0.1);

    // four times the flicker, four times the corner
    Run more = run(ring_arguments(ring_files("ring_flicker", 24, false, 4)));
    expect("ring flicker scales", more, "ring_flicker_corner_hz", 4 * corner, 0.08 * corner);

    // an edge found a period later, and a kick that moves the ring by a third of a period
    Run wrapped = run(ring_arguments(ring_files("ring_wrapped", 24, false, 1, 5)));
    expect("ring wrapped edge", wrapped, "ring_white_dbc", white_level, 0.1);
    expect_failure("ring kick too large", run(ring_arguments(ring_files("ring_jump", 24, false, 1, 7, period / 3))),
                   "more than a quarter period");

    expect_failure("ring too few kicks", run(ring_arguments(ring_files("ring_few", 6, false))), "fewer than 8");
    expect_failure("ring kicks missing",
                   run("ring-noise --kicks " + in_cases("fit_no_such_file.txt") + " --noise '" + plain.noise +
                       "' --band-low 1e6 --band-high 2e6 --nodes 8 --offset 1e6"),
                   "cannot open");
    expect_failure("ring kicks garbled",
                   run("ring-noise --kicks " + in_cases("fit_kicks_garbled.txt") + " --noise '" + plain.noise +
                       "' --band-low 1e6 --band-high 2e6 --nodes 8 --offset 1e6"),
                   "not a number");
    expect_failure("ring flicker above total",
                   run("ring-noise --kicks '" + plain.kicks + "' --noise " + in_cases("fit_noise_flicker_high.txt") +
                       " --band-low 1e6 --band-high 2e6 --nodes 8 --offset 1e6"),
                   "flicker above total");
    expect_failure("ring band missing",
                   run("ring-noise --kicks '" + plain.kicks + "' --noise '" + plain.noise +
                       "' --band-low 1e6 --nodes 8 --offset 1e6"),
                   "missing --band-high");
}

// event share
// 300 pF with a 60 kohm bleed and a 20 kohm load, four events a period at 1, 2, 6 and 7 ns,
// each moving vtdc by share (vdd - vtdc)
static std::string converter_record(const std::string& name, double share)
{
    const double vdd = 1.8, capacitance = 300e-12, bleed = 1 / 60e3, load = 1 / 20e3, step = 10e-12;
    std::ostringstream text;
    text.precision(12);
    text << "time v(vtdc) i(vload)\n";
    double v = 0.9;
    long steps = std::lround(42e-9 / step);
    for (long k = 0; k <= steps; ++k) {
        double t = k * step;
        text << t << " " << v << " " << v * load << "\n";
        long in_period = k % 1000;
        if (in_period == 100 || in_period == 200 || in_period == 600 || in_period == 700)
            v += share * (vdd - v);
        v -= (bleed + load) * v / capacitance * step;
    }
    return write_text(name, text.str());
}

static std::string share_arguments(const std::string& record, double capacitance = 300e-12)
{
    char text[512];
    std::snprintf(text, sizeof text,
                  "event-share --record '%s' --vdd 1.8 --capacitance %g --conductance %g --from 14.5e-9 "
                  "--to 34.5e-9 --events 8",
                  record.c_str(), capacitance, 1 / 60e3);
    return text;
}

static void test_event_share()
{
    Run result = run(share_arguments(converter_record("share.txt", 0.0066)));
    expect("share known", result, "conv_event_share", 0.0066, 0.0066 * 0.02);
    expect("share load", result, "load_ms", 0.05, 0.0005);
    Run doubled = run(share_arguments(converter_record("share_doubled.txt", 0.0132)));
    expect("share doubled", doubled, "conv_event_share", 0.0132, 0.0132 * 0.02);

    expect_failure("share garbled record", run(share_arguments(scratch + "/missing.txt")), "cannot open");
    expect_failure("share time backwards",
                   run("event-share --record " + in_cases("fit_share_backwards.txt") +
                       " --vdd 1.8 --capacitance 3e-10 --conductance 1e-5 --from 1e-9 --to 2e-9 --events 8"),
                   "time does not increase");
    expect_failure("share window outside",
                   run("event-share --record '" + converter_record("share_short.txt", 0.0066) +
                       "' --vdd 1.8 --capacitance 3e-10 --conductance 1e-5 --from 30e-9 --to 50e-9 --events 8"),
                   "outside the record");
    expect_failure("share bad events",
                   run("event-share --record '" + scratch + "/share.txt' --vdd 1.8 --capacitance 3e-10 "
                       "--conductance 1e-5 --from 14.5e-9 --to 34.5e-9 --events two"),
                   "not a number");
}

// sensitivity and settled vtdc
static void test_small_fits()
{
    // 1600 ps, 1% faster at the high step and 1% slower at the low one, a step of 20 mV
    Run result = run("sensitivity --nominal 1600 --high " + std::to_string(1600 / 1.01) + " --low " +
                     std::to_string(1600 / 0.99) + " --step 20");
    expect("sensitivity known", result, "ppm_per_unit", 500, 1);
    Run reversed = run("sensitivity --nominal 1600 --high " + std::to_string(1600 / 0.99) + " --low " +
                       std::to_string(1600 / 1.01) + " --step 20");
    expect("sensitivity reversed", reversed, "ppm_per_unit", -500, 1);
    expect_failure("sensitivity bent", run("sensitivity --nominal 1600 --high 1500 --low 1590 --step 20"),
                   "not near linear");
    expect_failure("sensitivity garbled", run("sensitivity --nominal 1600 --high 15x0 --low 1590 --step 20"),
                   "not a number");

    // drift falls 1 V/us for every 10 mV, zero at 1.10 V, with the two sides in either order
    Run settled = run("settled --reach 0.05 --runs '" +
                      write_text("settle.txt", "settle 8 -1 1.09 1e6 5e-5\nsettle 8 1 1.12 -2e6 5e-5\n"
                                               "settle 16 1 1.50 -1e6 5e-5\nsettle 16 -1 1.47 2e6 5e-5\n") + "'");
    expect("settled 8", settled, "settled_0.5_v", 1.10, 1e-6);
    expect("settled 16", settled, "settled_1_v", 1.49, 1e-6);
    expect_failure("settled far",
                   run("settled --reach 0.05 --runs '" +
                       write_text("settle_far.txt", "settle 8 -1 1.09 1e6 5e-5\nsettle 8 1 1.10 0.9e6 5e-5\n") + "'"),
                   "outside its runs");
    expect_failure("settled one side",
                   run("settled --reach 0.05 --runs '" + write_text("settle_one.txt", "settle 8 -1 1.09 1e6 5e-5\n") +
                       "'"),
                   "both sides");
}

// period table, bands 0, 8 and 63 measured
static void test_period_table()
{
    std::string periods = "period 0 0 800\nperiod 0 255 860\nperiod 8 0 1040\nperiod 8 255 1100\n"
                          "period 63 0 2800\nperiod 63 255 2860\nperiod 8 128 1071\n";
    Run result = run("period-table --periods '" + write_text("periods.txt", periods) + "'");
    auto has = [&](const std::string& row) { return result.out.find(row + "\n") != std::string::npos; };
    report("period table measured", result.status == 0 && has("row dco_period 8 128 1071"), result.out + result.err);
    report("period table interpolated", has("row dco_period 4 0 920") && has("row dco_period 4 255 980"),
           result.out);
    report("period table upper span", has("row dco_period 30 0 1744"), result.out);
    size_t rows = 0;
    for (size_t at = result.out.find("row dco_period"); at != std::string::npos;
         at = result.out.find("row dco_period", at + 1))
        ++rows;
    report("period table every band", rows == 2 * 64 + 1, std::to_string(rows) + " rows");

    expect_failure("period table no top band",
                   run("period-table --periods '" +
                       write_text("periods_short.txt", "period 0 0 800\nperiod 0 255 860\nperiod 8 0 1040\n") + "'"),
                   "bands 0 and 63");
    expect_failure("period table garbled", run("period-table --periods " + in_cases("fit_periods_garbled.txt")),
                   "not a number");
}

// window table, thresholds 90 and 110 ps apart from 307 ps, each bracketed within 2 ps, and pins 37 ps
// earlier than the sources give or take 1 ps
static std::string window_samples(bool reversed, bool drop)
{
    std::vector<std::string> lines;
    char line[96];
    auto add = [&](double offset, int code) {
        double jitter = (lines.size() % 2 ? 1 : -1);
        std::snprintf(line, sizeof line, "window %g %g %d\n", offset, offset - 37 + jitter, code);
        lines.push_back(line);
    };
    add(-150, 0);
    add(50, 0);
    double threshold = 307;
    for (int count = 1; count <= 8; ++count) {
        add(threshold - 1, count - 1);
        add(threshold + 1, count);
        threshold += count % 2 ? 90 : 110;
    }
    if (drop)
        add(1200, 0);
    if (lines.size() % 2)
        add(-100, 0);
    std::string text;
    if (reversed)
        for (auto line = lines.rbegin(); line != lines.rend(); ++line)
            text += *line;
    else
        for (const std::string& line : lines)
            text += line;
    return text;
}

static void test_window_table()
{
    for (bool reversed : {false, true}) {
        std::string order = reversed ? " reversed" : "";
        Run result = run("window-table --resolution 3 --samples '" +
                         write_text("window.txt", window_samples(reversed, true)) + "'");
        auto has = [&](const std::string& row) { return result.out.find(row + "\n") != std::string::npos; };
        report("window table first row" + order, result.status == 0 && has("row tdc_window -187.0 0"),
               result.out + result.err);
        report("window table thresholds" + order,
               has("row tdc_window 270.0 1") && has("row tdc_window 360.0 2") && has("row tdc_window 470.0 3") &&
                   has("row tdc_window 960.0 8"),
               result.out);
        size_t rows = 0;
        for (size_t at = result.out.find("row tdc_window"); at != std::string::npos;
             at = result.out.find("row tdc_window", at + 1))
            ++rows;
        report("window table one row a count" + order, rows == 9, std::to_string(rows) + " rows");
    }

    expect_failure("window table coarse bracket",
                   run("window-table --resolution 1.5 --samples '" +
                       write_text("window_coarse.txt", window_samples(false, false)) + "'"),
                   "count 1 lies between 306 and 308 ps");
    expect_failure("window table late start", run("window-table --resolution 3 --samples " +
                                                  in_cases("fit_window_late_start.txt")),
                   "not 0");
    expect_failure("window table garbled",
                   run("window-table --resolution 3 --samples " + in_cases("fit_window_garbled.txt")),
                   "not a number");
    expect_failure("window table missing",
                   run("window-table --resolution 3 --samples " + in_cases("fit_no_such_file.txt")), "cannot open");
    // count 3 reached straight from 1 between 416 and 418 ps
    std::string jump = "window -150 -187 0\nwindow 306 269 0\nwindow 308 271 1\nwindow 416 379 1\n"
                       "window 418 381 3\n";
    for (int count = 4; count <= 7; ++count)
        jump += "window " + std::to_string(300 + 100 * count) + " " + std::to_string(263 + 100 * count) + " " +
                std::to_string(count - 1) + "\nwindow " + std::to_string(302 + 100 * count) + " " +
                std::to_string(265 + 100 * count) + " " + std::to_string(count) + "\n";
    Run jumped = run("window-table --resolution 3 --samples '" + write_text("window_jump.txt", jump) + "'");
    report("window table jump of two counts",
           jumped.status == 0 && jumped.out.find("row tdc_window 380.0 3\n") != std::string::npos &&
               jumped.out.find(" 2\n") == std::string::npos &&
               jumped.out.find("row tdc_window 964.0 7\n") != std::string::npos,
           jumped.out + jumped.err);

    expect_failure("window table short of seven counts",
                   run("window-table --resolution 3 --samples '" +
                       write_text("window_short.txt", "window -150 -187 0\nwindow 306 269 0\nwindow 308 271 1\n"
                                                      "window 406 369 1\nwindow 408 371 6\n") + "'"),
                   "reaches count 6 only");
    expect_failure("window table never reached",
                   run("window-table --resolution 3 --samples '" +
                       write_text("window_flat.txt", "window -150 -187 0\nwindow 50 13 0\n") + "'"),
                   "no sample reaches count 1");
}

int main(int argc, char** argv)
{
    if (!start_tests(argc, argv, "obeclk_fit"))
        return 2;

    test_ring_noise();
    test_event_share();
    test_small_fits();
    test_period_table();
    test_window_table();

    return finish_tests();
}
