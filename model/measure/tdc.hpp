#pragma once

#include "measure.hpp"
#include "table.hpp"

// one converter run of the tdc bench over a window of whole reference periods from its second rising edge
// event_gain, the charge of one event as a share of vdd less vtdc, stands in where the run cannot tell it
struct TdcWindow {
    double vdd, density;
    int periods;
    double event_gain = 0;
};

struct TdcRun {
    int edges = 0;
    double step_ps = 0;
    double vtdc_start = 0, vtdc_mean = 0, drift = 0, period = 0;
    int events = 0;
    double surplus = 0;
    bool has_net = false, event_measured = false;
    double net_drift = 0, event_v = 0;
};

TdcRun tdc_analyse(const Table& table, const TdcWindow& window);
Results tdc_run(const Table& table, const TdcWindow& window);
Results tdc_settled(const Table& low, const Table& high, const TdcWindow& window, double reach_v,
                    double target_ps = 0);
Results tdc_hold(const Table& table, const TdcWindow& window, double slope, double line_slope, double tolerance_pct);
