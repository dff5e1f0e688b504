#include "probe.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

static const double ns = 1e-9;
static const double reference_period_s = 10e-9;

// edges before this are left out, while the ring leaves its set state
static const double settle_s = 5e-9;

// The logic reads the probe's phase four reference cycles after the probe began, so the phase is compared over
// the last cycle before that read.
static const double window_from_s = 30e-9;
static const double window_to_s = 40e-9;

std::vector<ProbePlan> read_probe_plan(const Table& plan)
{
    const std::vector<double>& cycles = plan.column("cycles");
    const std::vector<double>& start = plan.column("start_ns");
    std::vector<ProbePlan> probes;
    for (size_t i = 0; i < plan.rows(); ++i) {
        if (cycles[i] != 1 && cycles[i] != 2)
            throw std::runtime_error(plan.path + ": a probe lasts one or two cycles, not " + std::to_string(cycles[i]));
        if (!(start[i] > 0))
            throw std::runtime_error(plan.path + ": a probe must start after 0 ns");
        probes.push_back({static_cast<int>(cycles[i]), start[i] * ns});
    }
    std::sort(probes.begin(), probes.end(), [](const ProbePlan& a, const ProbePlan& b) { return a.start_s < b.start_s; });
    for (size_t i = 0; i < probes.size(); ++i) {
        for (size_t j = 0; j < i; ++j)
            if (probes[j].cycles == probes[i].cycles)
                throw std::runtime_error(plan.path + ": two probes of " + std::to_string(probes[i].cycles) + " cycles");
        if (probes[i].start_s < settle_s)
            throw std::runtime_error(plan.path + ": a probe starts before the ring has settled");
        if (i > 0 && probes[i].start_s < probes[i - 1].start_s + window_to_s)
            throw std::runtime_error(plan.path + ": a probe starts before the previous one has been read");
    }
    return probes;
}

static std::vector<double> edges_of(const Table& table, const std::string& signal, double vdd)
{
    const std::vector<double>& time = table.column("time");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw std::runtime_error(table.path + ": time goes backwards at row " + std::to_string(i + 1));
    return rising_edges(time, table.column(signal), vdd);
}

// least-squares period of the settled edges
static double period_of(const std::vector<double>& edges, const std::string& where)
{
    std::vector<double> settled;
    for (double t : edges)
        if (t >= settle_s)
            settled.push_back(t);
    if (settled.size() < 4)
        throw std::runtime_error(where + ": " + std::to_string(settled.size()) + " settled rising edges, need 4");
    double n = static_cast<double>(settled.size()), mean_index = (n - 1) / 2, mean_time = 0;
    for (double t : settled)
        mean_time += t / n;
    double covariance = 0, variance = 0;
    for (size_t k = 0; k < settled.size(); ++k) {
        covariance += (k - mean_index) * (settled[k] - mean_time);
        variance += (k - mean_index) * (k - mean_index);
    }
    return covariance / variance;
}

// mean delay of the run's edges behind the reference run's edges inside a window
static double mean_shift(const std::vector<double>& run, const std::vector<double>& reference, double from, double to,
                         double period, const std::string& where)
{
    double sum = 0;
    int count = 0;
    for (double t : reference) {
        if (t < from || t > to)
            continue;
        auto nearest = std::min_element(run.begin(), run.end(),
                                         [t](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); });
        if (nearest == run.end() || std::fabs(*nearest - t) > period / 4)
            throw std::runtime_error(where + ": no edge within a quarter period of the reference edge at " +
                                     std::to_string(t / ns) + " ns");
        sum += *nearest - t;
        ++count;
    }
    if (count < 3)
        throw std::runtime_error(where + ": " + std::to_string(count) + " reference edges from " +
                                 std::to_string(from / ns) + " to " + std::to_string(to / ns) + " ns, need 3");
    return sum / count;
}

// The table holds the ring at the held period outside a probe and at the probe code's period inside it, with
// both code edges one reference cycle apart, so after a probe of n cycles its edges lag the unprobed run's by
// n T (Tp - Th) / Tp. The figure is the transistor ring's phase lead over that, in ps, and in the fine codes that
// would move the phase as far over the probe: n T s / Th for a fine step s of the period.
Results probe(const Table& run, const Table& reference, const Table& steady, const std::vector<ProbePlan>& plan,
              const std::vector<std::string>& signals, double vdd, double fine_step_s, const std::string& name)
{
    if (!(vdd > 0))
        throw std::runtime_error("--vdd must be positive");
    if (!(fine_step_s > 0 && fine_step_s < 10e-12))
        throw std::runtime_error("--fine-step-ps must lie between 0 and 10 ps");
    if (plan.empty())
        throw std::runtime_error("the plan holds no probe");
    if (name.empty() || name.find_first_of(" =") != std::string::npos)
        throw std::runtime_error("--name must be one word");

    double held = 0, probed = 0;
    std::map<std::string, std::vector<double>> run_edges, reference_edges;
    for (const std::string& signal : signals) {
        run_edges[signal] = edges_of(run, signal, vdd);
        reference_edges[signal] = edges_of(reference, signal, vdd);
        held += period_of(reference_edges[signal], reference.path + " " + signal) / signals.size();
        probed += period_of(edges_of(steady, signal, vdd), steady.path + " " + signal) / signals.size();
    }

    double end = std::min(run.column("time").back(), reference.column("time").back());
    Results results;
    double earlier = 0;
    for (const ProbePlan& probe : plan) {
        double from = probe.start_s + window_from_s, to = probe.start_s + window_to_s;
        if (to > end)
            throw std::runtime_error("the runs end at " + std::to_string(end / ns) + " ns, before the read of the probe at " +
                                     std::to_string(probe.start_s / ns) + " ns");
        double shift = 0;
        for (const std::string& signal : signals)
            shift += mean_shift(run_edges[signal], reference_edges[signal], from, to, held,
                                run.path + " " + signal) / signals.size();
        double table = probe.cycles * reference_period_s * (probed - held) / probed;
        double lead = table - (shift - earlier);
        earlier = shift;
        std::string length = probe.cycles == 1 ? "one" : "two";
        results.push_back({name + "_" + length + "_cycle_ps", lead * 1e12});
        double code_lead = probe.cycles * reference_period_s * fine_step_s / held;
        results.push_back({name + "_" + length + "_cycle_codes", lead / code_lead});
        results.push_back({name + "_" + length + "_cycle_table_ps", table * 1e12});
    }
    results.push_back({name + "_held_period_ps", held * 1e12});
    results.push_back({name + "_probe_period_ps", probed * 1e12});
    return results;
}
