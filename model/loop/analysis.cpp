#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

static const double pi = std::acos(-1.0);

static void check_finite(const std::vector<double>& values, const std::string& what)
{
    for (double value : values)
        if (!std::isfinite(value))
            throw std::runtime_error(what + " holds a value that is not a number");
}

std::complex<double> tone(const std::vector<double>& series, double cycles_per_sample)
{
    if (series.empty())
        throw std::runtime_error("tone of an empty series");
    check_finite(series, "tone series");
    std::complex<double> sum = 0;
    for (size_t n = 0; n < series.size(); ++n)
        sum += series[n] * std::polar(1.0, -2 * pi * cycles_per_sample * n);
    return 2.0 * sum / static_cast<double>(series.size());
}

static std::vector<TransferPoint> sorted_points(std::vector<TransferPoint> points, double low_gain)
{
    if (points.size() < 2)
        throw std::runtime_error("a transfer needs two frequencies");
    if (!(low_gain > 0) || !std::isfinite(low_gain))
        throw std::runtime_error("the low-frequency gain must be positive");
    for (const TransferPoint& point : points)
        if (!(point.frequency_hz > 0) || !std::isfinite(std::abs(point.gain)))
            throw std::runtime_error("a transfer point needs a positive frequency and a finite gain");
    std::sort(points.begin(), points.end(),
              [](const TransferPoint& a, const TransferPoint& b) { return a.frequency_hz < b.frequency_hz; });
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].frequency_hz == points[i - 1].frequency_hz)
            throw std::runtime_error("a transfer repeats a frequency");
    return points;
}

// first fall through low_gain / sqrt 2, interpolated in dB against log frequency
double bandwidth_hz(std::vector<TransferPoint> points, double low_gain)
{
    points = sorted_points(points, low_gain);
    double level = 20 * std::log10(low_gain) - 10 * std::log10(2.0);
    auto db = [](const TransferPoint& point) { return 20 * std::log10(std::abs(point.gain)); };
    if (db(points.front()) < level)
        throw std::runtime_error("the transfer is already below -3 dB at its lowest frequency");
    for (size_t i = 1; i < points.size(); ++i) {
        double a = db(points[i - 1]), b = db(points[i]);
        if (b < level) {
            double la = std::log(points[i - 1].frequency_hz), lb = std::log(points[i].frequency_hz);
            return std::exp(la + (level - a) * (lb - la) / (b - a));
        }
    }
    throw std::runtime_error("the transfer never falls 3 dB inside its frequencies");
}

double peaking_db(const std::vector<TransferPoint>& points, double low_gain)
{
    std::vector<TransferPoint> sorted = sorted_points(points, low_gain);
    double peak = 0;
    for (const TransferPoint& point : sorted)
        peak = std::max(peak, std::abs(point.gain));
    return std::max(0.0, 20 * std::log10(peak / low_gain));
}

static void fft(std::vector<std::complex<double>>& x)
{
    size_t n = x.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(x[i], x[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> root = std::polar(1.0, -2 * pi / length);
        for (size_t i = 0; i < n; i += length) {
            std::complex<double> w = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> u = x[i + k], v = x[i + k + length / 2] * w;
                x[i + k] = u + v;
                x[i + k + length / 2] = u - v;
                w *= root;
            }
        }
    }
}

std::vector<std::pair<double, double>> spectrum(const std::vector<double>& series, double sample_rate, size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)))
        throw std::runtime_error("the segment length must be a power of two of at least 16");
    if (series.size() < segment)
        throw std::runtime_error("the series holds " + std::to_string(series.size()) + " samples, fewer than one segment of " +
                                 std::to_string(segment));
    if (!(sample_rate > 0))
        throw std::runtime_error("the sample rate must be positive");
    check_finite(series, "the series");

    std::vector<double> window(segment);
    double power = 0;
    for (size_t n = 0; n < segment; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2 * pi * n / segment);
        power += window[n] * window[n];
    }

    std::vector<double> density(segment / 2 + 1, 0.0);
    size_t count = 0;
    for (size_t start = 0; start + segment <= series.size(); start += segment / 2, ++count) {
        // least-squares line removed from each segment
        double mean_n = (segment - 1) / 2.0, mean_x = 0, slope_top = 0, slope_bottom = 0;
        for (size_t n = 0; n < segment; ++n)
            mean_x += series[start + n] / segment;
        for (size_t n = 0; n < segment; ++n) {
            slope_top += (n - mean_n) * (series[start + n] - mean_x);
            slope_bottom += (n - mean_n) * (n - mean_n);
        }
        double slope = slope_top / slope_bottom;
        std::vector<std::complex<double>> x(segment);
        for (size_t n = 0; n < segment; ++n)
            x[n] = window[n] * (series[start + n] - mean_x - slope * (n - mean_n));
        fft(x);
        for (size_t k = 0; k <= segment / 2; ++k)
            density[k] += std::norm(x[k]);
    }

    std::vector<std::pair<double, double>> result;
    for (size_t k = 1; k <= segment / 2; ++k) {
        double sides = k == segment / 2 ? 1 : 2;
        result.push_back({k * sample_rate / segment, sides * density[k] / (count * sample_rate * power)});
    }
    return result;
}

double integrated_rms(const std::vector<std::pair<double, double>>& density, double low_hz, double high_hz)
{
    if (density.size() < 2)
        throw std::runtime_error("a spectrum needs two bins");
    double bin = density[1].first - density[0].first;
    double sum = 0;
    size_t used = 0;
    for (const auto& point : density)
        if (point.first >= low_hz && point.first <= high_hz) {
            sum += point.second * bin;
            ++used;
        }
    if (used < 2)
        throw std::runtime_error("fewer than two bins lie in the band");
    return std::sqrt(sum);
}

double mean_density(const std::vector<std::pair<double, double>>& density, double low_hz, double high_hz)
{
    double sum = 0;
    size_t used = 0;
    for (const auto& point : density)
        if (point.first >= low_hz && point.first <= high_hz) {
            sum += point.second;
            ++used;
        }
    if (used < 2)
        throw std::runtime_error("fewer than two bins lie in the band");
    return sum / used;
}

double lock_time(const std::vector<double>& time, const std::vector<bool>& lock)
{
    if (time.empty() || time.size() != lock.size())
        throw std::runtime_error("lock series is empty or its columns differ in length");
    check_finite(time, "lock times");
    if (!lock.back())
        throw std::runtime_error("lock is not held at the end of the run");
    size_t i = lock.size() - 1;
    while (i > 0 && lock[i - 1])
        --i;
    return time[i];
}

double settling_time(const std::vector<double>& time, const std::vector<double>& value, double target,
                     double tolerance)
{
    if (time.empty() || time.size() != value.size())
        throw std::runtime_error("settling series is empty or its columns differ in length");
    if (!(tolerance > 0))
        throw std::runtime_error("the settling tolerance must be positive");
    check_finite(time, "settling times");
    check_finite(value, "settling values");
    if (std::abs(value.back() - target) > tolerance)
        throw std::runtime_error("the value is outside its tolerance at the end of the run");
    size_t i = value.size() - 1;
    while (i > 0 && std::abs(value[i - 1] - target) <= tolerance)
        --i;
    return time[i];
}

std::pair<std::string, double> worst(const std::vector<std::pair<std::string, double>>& cases)
{
    if (cases.empty())
        throw std::runtime_error("no case to take the worst of");
    auto largest = cases.begin();
    for (auto it = cases.begin(); it != cases.end(); ++it) {
        if (!std::isfinite(it->second))
            throw std::runtime_error("case " + it->first + " has no finite figure");
        if (it->second > largest->second)
            largest = it;
    }
    return *largest;
}
