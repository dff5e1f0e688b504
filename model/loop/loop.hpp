#pragma once

#include "logic.hpp"
#include "parameters.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <random>
#include <vector>

namespace reg {
constexpr int control = 0x0, fcw_high = 0x1, fcw_low = 0x2, kp = 0x3, ki = 0x4, gain = 0x5, preset_band = 0x6,
              preset_fine = 0x7, preset_supply = 0x8, start_offset = 0x9, gear_cycles = 0xA, lms_shift = 0xB,
              status = 0xC, codes = 0xD, supply = 0xE, active_gain = 0xF;
constexpr int enable = 1, preset_start = 2, calibration = 4, selection_dither = 8, substep_dither = 16, page = 0x80;
constexpr int preset_band_step = 0xC, band_step = 0xD, dither_weight = 0xE, hops = 0xF;
constexpr int status_lock = 1, status_fcw_refused = 2, status_lms_fail = 4, status_saturated = 8;
constexpr int supply_bits = 12;
constexpr int weight_min = 48 << 8, weight_max = 80 << 8;
}

constexpr double reference_period_s = 10e-9;

struct Conditions {
    double vdd;
    double temp;
};

struct LoopOptions {
    uint64_t seed = 1;
    bool ring_noise = true;
    // aperture around a tap 0 or tap 4 edge inside which the retiming flop may take either edge
    double retime_window_ps = 2;
    double logic_delay_ps = 700;
    // from the edge on which the logic raises start to the ring's first tap 0 edge, at the logic delay if negative
    double ring_start_ps = -1;
    // every period of the DCO table is multiplied by this, to place the target elsewhere in a band
    double period_scale = 1;
    double vtdc_start = 0;
    // -1 advances the start edge by the dither delay, the sign error that the logic bench must catch
    double dither_sign = 1;
    // edges of the loop bench's load clock between reset release and the first reference edge, each taking
    // one step of the register loader; 0 releases reset at cycle 2 and loads on the reference
    int preload_edges = 0;
    std::function<Conditions(double)> conditions;
    std::function<double(long)> reference_delay_ps;
};

struct Edge {
    long cycle = 0;
    double time_s = 0;
    double ring_phase = 0;      // tap 0 cycles since the ring started
    double reference_phase = 0; // the logic's prediction for this edge, cycles modulo 16
    double period_ps = 0;
    double vtdc = 0;
    double step_ps = 0;
    double start_ps = 0; // start edge's time before the sampling edge
    int count = 0;       // the logic's full-period decode of the cells
    int select = 0;
    int coarse = 0;
    int fine = 0;
    int dither = 0;
    bool lock = false;
    double integral = 0;  // fine codes
    double band_step = 0; // fine codes
    int band = 0;         // held band, without a probe's
    int read_address = 0;
    uint16_t read_data = 0;
};

// white and flicker frequency noise of the ring, as the timing error that builds up over an interval
class RingNoise {
public:
    RingNoise(const Parameters& p, double temp, uint64_t seed);
    double timing_s(double span_s);

private:
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double white_rate_ = 0;
    std::vector<double> flicker_corner_, flicker_sigma_, flicker_state_;
};

// Lead of the ring over the static table after a probe of the neighbouring band, from the probe bench. It is
// taken in full when the coarse pins return to the held band, before the logic reads the probe.
class ProbeLead {
public:
    explicit ProbeLead(const Parameters& p) : lead_ps_(p.probe_lead_ps) {}
    // the codes after a rising edge: the lead in ps if a probe has just ended, otherwise 0
    double after(int coarse, int band);

private:
    std::array<std::array<double, 2>, 2> lead_ps_;
    int cycles_ = 0;
    bool faster_ = false;
};

class Loop {
public:
    Loop(const Parameters& parameters, const LoopOptions& options);

    void write(int address, int data);
    void read(int address) { read_address_ = address; }
    bool writing() const { return !writes_.empty(); }
    Edge step();
    void disturb(double cycles) { ring_phase_ += cycles; }
    long ambiguous_samples() const { return ambiguous_samples_; }

    double period_ps(int band, int fine, const Conditions& at) const;
    double step_ps(double vtdc) const;
    double step_ps(double vtdc, double temp) const;
    int window_count(double time_ps, double step) const;
    uint8_t tdc_sample(double start_ps, double period_ps, double step) const;

private:
    void advance(double to);
    Conditions conditions(double t) const;
    void present_write();

    const Parameters& p_;
    LoopOptions options_;
    Logic logic_;
    LogicInputs held_;
    LogicOutputs out_;
    std::deque<std::pair<int, int>> writes_;
    int read_address_ = reg::status;
    long cycle_ = 0;
    long released_edges_ = -1;
    long ambiguous_samples_ = 0;

    double now_ = 0;
    double ring_phase_ = 0;
    bool running_ = false, next_running_ = false;
    int coarse_ = 32, fine_ = 128;
    int next_coarse_ = 32, next_fine_ = 128;
    double switch_time_ = 0, run_switch_time_ = 0;

    double vtdc_ = 0;
    std::deque<std::pair<double, bool>> events_;

    RingNoise ring_noise_;
    std::mt19937_64 retime_random_;
    ProbeLead probe_lead_;
};

double dco_period_ps(const Parameters& p, int band, int fine, const Conditions& at, double period_scale);

// Converter, tdc load and dither at a temperature, linear in temperature between the measured ones. Without a
// temperature, or with the corner's alone, these are the corner's own.
struct Converter {
    double event_share;
    double bleed_ms;
    double decap_pf;
    double load_ms;
};
Converter converter_at(const Parameters& p, double temp);
double dither_share(const Parameters& p, int code, double temp);

// converter and tdc relations used for presets
double settled_vtdc(const Parameters& p, double density, double vdd);
double settled_vtdc(const Parameters& p, double density, double vdd, double temp);
double event_settled_vtdc(const Parameters& p, double density, double vdd);
double density_for_vtdc(const Parameters& p, double vtdc, double vdd);
double density_for_vtdc(const Parameters& p, double vtdc, double vdd, double temp);
double tdc_step_ps(const Parameters& p, double vtdc);
double tdc_step_ps(const Parameters& p, double vtdc, double temp);
double vtdc_for_step(const Parameters& p, double step_ps);
double vtdc_for_step(const Parameters& p, double step_ps, double temp);
