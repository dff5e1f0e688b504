#include "loop.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <limits>
#include <stdexcept>

static const double pi = std::acos(-1.0);
static const double ps = 1e-12;

static double mix(double low, double high, double weight)
{
    return low + weight * (high - low);
}

Converter converter_at(const Parameters& p, double temp)
{
    if (p.temperatures.empty())
        return {p.conv_event_share, p.conv_bleed_ms, p.conv_decap_pf, p.tdc_load_ms};
    TemperatureWeight w = temperature_weight(p, temp);
    return {mix(w.low->conv_event_share, w.high->conv_event_share, w.weight),
            mix(w.low->conv_bleed_ms, w.high->conv_bleed_ms, w.weight),
            mix(w.low->conv_decap_pf, w.high->conv_decap_pf, w.weight),
            mix(w.low->tdc_load_ms, w.high->tdc_load_ms, w.weight)};
}

double dither_share(const Parameters& p, int code, double temp)
{
    if (p.temperatures.empty())
        return p.tdc_dither[code];
    TemperatureWeight w = temperature_weight(p, temp);
    return mix(w.low->tdc_dither[code], w.high->tdc_dither[code], w.weight);
}

// every event moves the same share of (vdd - vtdc), and the load decays vtdc with tau = C / G
static double decay_time_s(const Converter& c)
{
    return c.decap_pf * 1e-12 / ((c.load_ms + c.bleed_ms) * 1e-3);
}

double settled_vtdc(const Parameters& p, double density, double vdd)
{
    return settled_vtdc(p, density, vdd, p.temp);
}

double settled_vtdc(const Parameters& p, double density, double vdd, double temp)
{
    Converter c = converter_at(p, temp);
    double delivery = 4 * density * c.event_share / reference_period_s;
    return delivery * vdd / (delivery + 1 / decay_time_s(c));
}

// the same events driven by a first-order pattern, vtdc averaged at the rising edges after 25 time constants
double event_settled_vtdc(const Parameters& p, double density, double vdd)
{
    Converter c = converter_at(p, p.temp);
    double tau = decay_time_s(c), vtdc = 0, residue = 0, sum = 0;
    long cycles = static_cast<long>(25 * tau / reference_period_s) + 1000;
    const double offsets[4] = {1e-9, 2e-9, 6e-9, 7e-9};
    for (long cycle = 0; cycle < cycles; ++cycle) {
        double t = 0;
        for (double offset : offsets) {
            vtdc *= std::exp(-(offset - t) / tau);
            t = offset;
            residue += density;
            if (residue >= 1) {
                residue -= 1;
                vtdc += c.event_share * (vdd - vtdc);
            }
        }
        vtdc *= std::exp(-(reference_period_s - t) / tau);
        if (cycle >= cycles - 1000)
            sum += vtdc / 1000;
    }
    return sum;
}

double density_for_vtdc(const Parameters& p, double vtdc, double vdd)
{
    return density_for_vtdc(p, vtdc, vdd, p.temp);
}

double density_for_vtdc(const Parameters& p, double vtdc, double vdd, double temp)
{
    if (!(vtdc > 0 && vtdc < vdd))
        throw std::runtime_error("vtdc of " + std::to_string(vtdc) + " V lies outside the converter's range");
    Converter c = converter_at(p, temp);
    return vtdc / (decay_time_s(c) * 4 * c.event_share / reference_period_s * (vdd - vtdc));
}

// Beyond its rows the table goes on with 1/step linear in vtdc through its two end rows, the law by which the TDC
// bench places its rows. A straight line in the step went below zero at ff short of the vtdc of density one half.
struct StepLine {
    double vtdc, conductance, slope;
};

static StepLine end_line(const Curve& table, bool top)
{
    const auto& a = top ? table[table.size() - 2] : table[0];
    const auto& b = top ? table.back() : table[1];
    return {a.first, 1 / a.second, (1 / b.second - 1 / a.second) / (b.first - a.first)};
}

static double table_step_ps(const Curve& table, double vtdc)
{
    if (vtdc >= table.front().first && vtdc <= table.back().first)
        return interpolate(table, vtdc);
    StepLine line = end_line(table, vtdc > table.back().first);
    double conductance = line.conductance + (vtdc - line.vtdc) * line.slope;
    // below the chain's threshold no edge passes a cell, and the TDC reads 0
    if (!(conductance > 0))
        return std::numeric_limits<double>::infinity();
    return 1 / conductance;
}

static double table_vtdc_for_step(const Curve& table, double step)
{
    if (step > table.front().second || step < table.back().second) {
        StepLine line = end_line(table, step < table.back().second);
        return line.vtdc + (1 / step - line.conductance) / line.slope;
    }
    Curve inverse;
    for (const auto& point : table)
        inverse.push_back({point.second, point.first});
    std::sort(inverse.begin(), inverse.end());
    return interpolate(inverse, step);
}

double tdc_step_ps(const Parameters& p, double vtdc)
{
    return tdc_step_ps(p, vtdc, p.temp);
}

// the step linear in temperature at this vtdc, stalled when either measured temperature stalls there
double tdc_step_ps(const Parameters& p, double vtdc, double temp)
{
    if (p.temperatures.empty())
        return table_step_ps(p.tdc_step, vtdc);
    TemperatureWeight w = temperature_weight(p, temp);
    double low = table_step_ps(w.low->tdc_step, vtdc), high = table_step_ps(w.high->tdc_step, vtdc);
    double step = mix(low, high, w.weight);
    if (!std::isfinite(low) || !std::isfinite(high) || !(step > 0))
        return std::numeric_limits<double>::infinity();
    return step;
}

double vtdc_for_step(const Parameters& p, double step)
{
    return vtdc_for_step(p, step, p.temp);
}

// Each measured temperature's own answer brackets the one between them, since both steps fall with vtdc; the
// bracket is widened for a temperature beyond the ends, then halved.
double vtdc_for_step(const Parameters& p, double step, double temp)
{
    if (!(step > 0))
        throw std::runtime_error("a TDC step must be positive");
    if (p.temperatures.empty())
        return table_vtdc_for_step(p.tdc_step, step);
    TemperatureWeight w = temperature_weight(p, temp);
    double a = table_vtdc_for_step(w.low->tdc_step, step), b = table_vtdc_for_step(w.high->tdc_step, step);
    double low = std::min(a, b), high = std::max(a, b);
    for (int widen = 0; tdc_step_ps(p, low, temp) < step; ++widen) {
        if (widen == 50)
            throw std::runtime_error("no vtdc gives a TDC step of " + std::to_string(step) + " ps");
        low -= 0.1;
    }
    for (int widen = 0; tdc_step_ps(p, high, temp) > step; ++widen) {
        if (widen == 50)
            throw std::runtime_error("no vtdc gives a TDC step of " + std::to_string(step) + " ps");
        high += 0.1;
    }
    for (int halving = 0; halving < 60; ++halving) {
        double middle = 0.5 * (low + high);
        (tdc_step_ps(p, middle, temp) > step ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// white FM gives L(f) = L0 (f0 / f)^2 at 625 MHz, so the timing error grows by L0 (f0 / 625 MHz)^2 a second.
// Device noise power is taken to scale with absolute temperature.
RingNoise::RingNoise(const Parameters& p, double temp, uint64_t seed) : random_(seed)
{
    const double f0 = 1e6, f_ring = 625e6;
    double level = std::pow(10.0, p.ring_white_dbc / 10);
    double kelvin = (temp + 273.15) / (p.temp + 273.15);
    white_rate_ = level * (f0 / f_ring) * (f0 / f_ring) * kelvin;

    // flicker FM from first-order processes at half-decade corners, each of the same variance
    if (p.ring_flicker_corner_hz > 0) {
        double ratio = std::sqrt(10.0);
        double variance = 2 * level * f0 * f0 * p.ring_flicker_corner_hz * std::log(ratio) / (f_ring * f_ring) *
                          kelvin;
        for (double corner = 1e3; corner < 4e7; corner *= ratio) {
            flicker_corner_.push_back(corner);
            flicker_sigma_.push_back(std::sqrt(variance));
            flicker_state_.push_back(std::sqrt(variance) * gauss_(random_));
        }
    }
}

double RingNoise::timing_s(double span)
{
    double y = 0;
    for (size_t j = 0; j < flicker_state_.size(); ++j) {
        double a = std::exp(-2 * pi * flicker_corner_[j] * span);
        flicker_state_[j] = a * flicker_state_[j] + std::sqrt(1 - a * a) * flicker_sigma_[j] * gauss_(random_);
        y += flicker_state_[j];
    }
    return y * span + std::sqrt(white_rate_ * span) * gauss_(random_);
}

double ProbeLead::after(int coarse, int band)
{
    if (coarse != band) {
        faster_ = coarse < band;
        ++cycles_;
        return 0;
    }
    if (cycles_ == 0)
        return 0;
    double lead = lead_ps_[faster_][cycles_ > 1];
    cycles_ = 0;
    return lead;
}

Loop::Loop(const Parameters& parameters, const LoopOptions& options)
    : p_(parameters), options_(options), ring_noise_(parameters, conditions(0).temp, options.seed),
      retime_random_(options.seed ^ 0x5bd1e995u), probe_lead_(parameters)
{
    vtdc_ = options_.vtdc_start;
}

Conditions Loop::conditions(double t) const
{
    return options_.conditions ? options_.conditions(t) : Conditions{p_.vdd, p_.temp};
}

void Loop::write(int address, int data)
{
    writes_.push_back({address & 0xF, data & 0xFFFF});
}

static double band_period_ps(const Parameters& p, const std::map<int, Curve>& table, int band, int fine)
{
    auto curve = table.find(band);
    if (curve == table.end())
        throw std::runtime_error("band " + std::to_string(band) + " lies outside the period table of " + p.path);
    return interpolate(curve->second, fine);
}

// With tables at several temperatures the period is linear in temperature between them and only the supply is
// taken from the sensitivity.
double dco_period_ps(const Parameters& p, int band, int fine, const Conditions& at, double period_scale)
{
    if (p.temperatures.empty()) {
        double period = band_period_ps(p, p.dco_period, band, fine) * period_scale;
        double shift = 1 + 1e-6 * (p.dco_supply_ppm_per_mv * 1e3 * (at.vdd - p.vdd) +
                                   p.dco_temp_ppm_per_c * (at.temp - p.temp));
        return period / shift;
    }
    TemperatureWeight w = temperature_weight(p, at.temp);
    double period = mix(band_period_ps(p, w.low->dco_period, band, fine),
                        band_period_ps(p, w.high->dco_period, band, fine), w.weight);
    return period * period_scale / (1 + 1e-6 * p.dco_supply_ppm_per_mv * 1e3 * (at.vdd - p.vdd));
}

double Loop::period_ps(int band, int fine, const Conditions& at) const
{
    return dco_period_ps(p_, band, fine, at, options_.period_scale);
}

double Loop::step_ps(double vtdc) const
{
    return tdc_step_ps(p_, vtdc);
}

double Loop::step_ps(double vtdc, double temp) const
{
    return tdc_step_ps(p_, vtdc, temp);
}

// the measured window as a staircase, scaled from its 100 ps step to this one, and late before its first row.
// A scan may end where the tap's falling edge enters the chain, which is modelled apart, so only the count's
// running maximum is taken.
int Loop::window_count(double time, double step) const
{
    if (!std::isfinite(step))
        return 0;
    double scaled = time * 100 / step;
    int count = 0;
    for (const auto& point : p_.tdc_window) {
        if (point.first > scaled)
            break;
        count = std::max(count, static_cast<int>(point.second));
    }
    return count;
}

// Cell i samples the tap where the window scan first reads i + 1 cells. A tap edge that has not yet reached
// a cell leaves it on the tap's level a period earlier, so a start shorter than the chain's insertion delay
// reads the previous cycle's falling edge, as the transistor TDC does.
uint8_t Loop::tdc_sample(double start, double period, double step) const
{
    uint8_t q = 0;
    if (!std::isfinite(step) || !(period > 0))
        return q;
    for (int i = 0; i < 8; ++i) {
        auto cell = std::find_if(p_.tdc_window.begin(), p_.tdc_window.end(),
                                 [i](const auto& point) { return point.second >= i + 1; });
        if (cell == p_.tdc_window.end())
            break;
        double since = (start - cell->first * step / 100) / period;
        if (since - std::floor(since) < 0.5)
            q |= 1u << i;
    }
    return q;
}

void Loop::advance(double to)
{
    Conditions at = conditions(now_);
    Converter converter = converter_at(p_, at.temp);

    // converter events and decay. The chain draws its load only while the ring's edges pass the selector,
    // so a stopped ring leaves the bleed alone on vtdc.
    auto decay = [&](double from, double until) {
        double split = std::clamp(run_switch_time_, from, until);
        double idle = converter.bleed_ms * 1e-3 / (converter.decap_pf * 1e-12), running = 1 / decay_time_s(converter);
        vtdc_ *= std::exp(-(split - from) * (running_ ? running : idle) - (until - split) * (next_running_ ? running : idle));
    };
    double t = now_;
    while (!events_.empty() && events_.front().first <= to) {
        decay(t, events_.front().first);
        if (events_.front().second)
            vtdc_ += converter.event_share * (at.vdd - vtdc_);
        t = events_.front().first;
        events_.pop_front();
    }
    decay(t, to);

    // ring, with the code change and the start or stop inside the interval
    double bounds[4] = {now_, std::clamp(switch_time_, now_, to), std::clamp(run_switch_time_, now_, to), to};
    std::sort(bounds, bounds + 4);
    double running_span = 0;
    for (int i = 0; i < 3; ++i) {
        double middle = 0.5 * (bounds[i] + bounds[i + 1]);
        if (bounds[i + 1] <= bounds[i] || !(middle < run_switch_time_ ? running_ : next_running_))
            continue;
        bool switched = middle >= switch_time_;
        ring_phase_ += (bounds[i + 1] - bounds[i]) /
                       (period_ps(switched ? next_coarse_ : coarse_, switched ? next_fine_ : fine_, at) * ps);
        running_span += bounds[i + 1] - bounds[i];
    }
    if (options_.ring_noise && running_span > 0)
        ring_phase_ += ring_noise_.timing_s(running_span) / (period_ps(next_coarse_, next_fine_, at) * ps);
    if (switch_time_ <= to) {
        coarse_ = next_coarse_;
        fine_ = next_fine_;
    }
    if (run_switch_time_ <= to)
        running_ = next_running_;
    now_ = to;
}

// the loader's first write reaches the port on the fifth edge after reset release
void Loop::present_write()
{
    if (held_.rst_n)
        ++released_edges_;
    held_.reg_write = false;
    held_.reg_address = read_address_;
    if (released_edges_ >= 5 && !writes_.empty()) {
        held_.reg_address = writes_.front().first;
        held_.reg_write_data = writes_.front().second;
        held_.reg_write = true;
        writes_.pop_front();
    }
}

Edge Loop::step()
{
    double t = cycle_ * reference_period_s;
    if (options_.reference_delay_ps)
        t += options_.reference_delay_ps(cycle_) * ps;
    advance(t);

    Conditions at = conditions(t);
    // a stopped ring has no period, and its reset band need not be in a trajectory's table
    double period = running_ ? period_ps(coarse_, fine_, at) : 0;
    double step = step_ps(vtdc_, at.temp);

    // tdc: time from the selected tap's last rising edge, its falling edge half a period later
    int select = -1;
    for (int k = 0; k < 8; ++k)
        if (out_.select == (1u << k))
            select = k;
    uint8_t q = 0;
    int count = 0;
    double start = 0;
    bool stalled = !std::isfinite(step);
    if (running_ && select >= 0) {
        double since = ring_phase_ - select / 8.0;
        start = (since - std::floor(since)) * period - p_.tap_offset_ps[select];
        if (!stalled)
            start -= options_.dither_sign * dither_share(p_, out_.dither & 3, at.temp) * step;
    }
    if (running_ && select >= 0 && !stalled) {
        q = tdc_sample(start, period, step);
        int ones = static_cast<int>(std::bitset<8>(q).count());
        count = q & 0x80 ? 16 - ones : ones;
    }

    // counter samples on the reference retimed by tap 0 and by tap 4
    auto sample = [&](double phase) {
        double whole = std::floor(phase);
        double aperture = options_.retime_window_ps / period;
        double part = phase - whole;
        if (part < aperture || part > 1 - aperture)
            ++ambiguous_samples_;
        if (part < aperture && retime_random_() % 2)
            whole -= 1;
        else if (part > 1 - aperture && retime_random_() % 2)
            whole += 1;
        return static_cast<uint8_t>(static_cast<long long>(whole) & 31);
    };
    uint8_t count_a = 0, count_b = 0;
    if (running_) {
        count_a = sample(ring_phase_ - p_.tap_offset_ps[0] / period);
        count_b = sample(ring_phase_ - 0.5 - p_.tap_offset_ps[4] / period);
    }

    // reset and register port timed as the loop bench's cosimulation wrapper does them
    if (cycle_ == 0)
        for (int k = 0; k < options_.preload_edges; ++k) {
            held_.rst_n = true;
            present_write();
            out_ = logic_.rising(held_);
            held_.reg_write = false;
            logic_.falling(held_);
        }
    held_.rst_n = options_.preload_edges > 0 || cycle_ >= 2;
    present_write();

    Edge edge;
    edge.cycle = cycle_;
    edge.time_s = t;
    edge.ring_phase = ring_phase_;
    edge.reference_phase = logic_.reference_phase();
    edge.period_ps = period;
    edge.vtdc = vtdc_;
    edge.step_ps = step;
    edge.start_ps = start;
    edge.count = count;
    edge.select = select;
    edge.dither = out_.dither;

    out_ = logic_.rising(held_);
    held_.tdc_q = q;
    held_.count_a = count_a;
    held_.count_b = count_b;

    edge.coarse = out_.coarse;
    edge.fine = out_.fine;
    edge.lock = out_.lock;
    edge.integral = logic_.integral_fine();
    edge.band_step = logic_.band_step_fine();
    edge.band = logic_.band();
    edge.read_address = held_.reg_address;
    edge.read_data = out_.read_data;

    // codes and start reach the ring after the logic's clock to output, and the ring's first tap 0 edge
    // follows its start by its own start-up time
    next_coarse_ = out_.coarse;
    next_fine_ = out_.fine;
    switch_time_ = t + options_.logic_delay_ps * ps;
    double lead = probe_lead_.after(out_.coarse, logic_.band());
    if (running_ && lead != 0)
        ring_phase_ += lead / period_ps(next_coarse_, next_fine_, at);
    if (out_.dco_start != next_running_) {
        bool starting = out_.dco_start && options_.ring_start_ps >= 0;
        run_switch_time_ = t + (starting ? options_.ring_start_ps : options_.logic_delay_ps) * ps;
        next_running_ = out_.dco_start;
    }

    // enables retimed on the falling edge: en0, en1 after it, en2, en3 after the next rising edge
    held_.reg_write = false;
    logic_.falling(held_);
    double fall = t + reference_period_s / 2;
    events_.push_back({fall + 1e-9, (out_.skip_en & 1) != 0});
    events_.push_back({fall + 2e-9, (out_.skip_en & 2) != 0});
    events_.push_back({fall + reference_period_s / 2 + 1e-9, (out_.skip_en & 4) != 0});
    events_.push_back({fall + reference_period_s / 2 + 2e-9, (out_.skip_en & 8) != 0});

    ++cycle_;
    return edge;
}
