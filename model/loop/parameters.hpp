#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

using Curve = std::vector<std::pair<double, double>>;

struct Parameters {
    std::string path;

    double vdd = 0;
    double temp = 0;

    // band -> (fine code, period in ps), sorted by fine code
    std::map<int, Curve> dco_period;
    double dco_supply_ppm_per_mv = 0;
    double dco_temp_ppm_per_c = 0;
    std::array<double, 8> tap_offset_ps{};

    Curve tdc_step;                     // vtdc V -> step ps, sorted by vtdc
    std::array<double, 4> tdc_dither{}; // code -> share of one step, code 0 is zero
    Curve tdc_window;                   // time ps before the sampling edge -> count, sorted by time
    double tdc_load_ms = 0;

    double conv_event_share = 0;
    double conv_bleed_ms = 0;
    double conv_decap_pf = 0;
    Curve conv_settled; // density -> vtdc V

    double ring_white_dbc = 0;
    double ring_flicker_corner_hz = 0;

    // phase lead of the ring over the table after a probe, ps, [toward the faster band][two cycles]
    std::array<std::array<double, 2>, 2> probe_lead_ps{};
};

// a trajectory needs only the blocks that a noiseless run at the corner's own supply and temperature uses
enum class Use { figures, trajectory };

Parameters read_parameters(const std::string& path, Use use = Use::figures);

double interpolate(const Curve& curve, double x);
