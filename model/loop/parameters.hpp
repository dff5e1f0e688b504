#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

using Curve = std::vector<std::pair<double, double>>;

// the blocks that move with temperature, as measured at one temperature
struct TemperatureTables {
    double temp = 0;
    std::map<int, Curve> dco_period;
    Curve tdc_step;
    std::array<double, 4> tdc_dither{};
    double tdc_load_ms = 0;
    double conv_event_share = 0;
    double conv_bleed_ms = 0;
    double conv_decap_pf = 0;
};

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

    // Every measured temperature, the corner's own among them, in rising order. Empty when the file holds the
    // corner's temperature alone, and the ring then follows dco_temp_ppm_per_c on the corner's tables.
    std::vector<TemperatureTables> temperatures;

    // phase lead of the ring over the table after a probe, ps, [toward the faster band][two cycles]
    std::array<std::array<double, 2>, 2> probe_lead_ps{};
};

// the two measured temperatures around temp, or the two nearest beyond the ends, and the upper one's weight
struct TemperatureWeight {
    const TemperatureTables* low;
    const TemperatureTables* high;
    double weight;
};

TemperatureWeight temperature_weight(const Parameters& p, double temp);

// a trajectory needs only the blocks that a noiseless run at the corner's own supply and temperature uses
enum class Use { figures, trajectory };

Parameters read_parameters(const std::string& path, Use use = Use::figures);

double interpolate(const Curve& curve, double x);
