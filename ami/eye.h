// Pulse response and statistical eye of the KRIVT receiver
#pragma once

#include <vector>

#include "parameters.h"

namespace krivt {

// Half-swing pulse response on the impulse response's grid. A bit pattern b[k] = +/-1 gives the pad
// about its middle level as sum b[k] pulse(t - k UI).
struct Pulse {
    std::vector<double> values;
    double sample_interval;
    double bit_time;
    std::vector<double> slopes;

    double at(double time) const;
    double slope_at(double time) const;
};

struct Cursors {
    std::vector<long> index;
    std::vector<double> value;

    double of(long k) const;
};

struct Eye {
    std::vector<double> offsets_ui;
    std::vector<double> upper;
    std::vector<double> lower;
    std::vector<double> heights;
    double centre;
    double height;
    double width_ui;
    double h1;
    double h1_applied;
    double threshold;
};

Pulse pulse_of(const double *impulse, long length, double sample_interval, double bit_time);
double edge_crossing(const double *impulse, long length, double sample_interval);
double best_sample_offset(const Pulse &pulse, double crossing);
Cursors cursors_at(const Pulse &pulse, double instant);
double applied_h1(const Settings &settings, double channel_h1);
std::vector<double> level_cdf(double main, const std::vector<double> &isi, double noise,
                              const std::vector<double> &grid);
void pattern_cdfs(const std::vector<double> &taps, const std::vector<double> &slopes, double spread,
                  double noise, const std::vector<double> &grid, std::vector<double> &ones,
                  std::vector<double> &zeros);
double open_width(const std::vector<double> &offsets_ui, const std::vector<double> &heights, double at = 0.0);
Eye statistical_eye(const double *impulse, long length, double sample_interval, double bit_time,
                    const Settings &settings);

}  // namespace krivt
