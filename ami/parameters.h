// AMI parameter string of the KRIVT receiver
#pragma once

#include <string>

namespace krivt {

struct Settings {
    bool h1_trained = true;
    double h1 = 0.038;
    double h1_step = 6.18e-3;
    double vref_offset = -3.5e-3;
    double slicer_offset = 0.0;
    double noise = 2e-3;
    double jitter = 5e-12;
    double ber = 1e-12;
    double sampling_offset = 0.0;
    double lag_rise = 0.0;
    double lag_fall = 0.0;
    double memory = 0.0;
    long seed = 7;
};

extern const char *const root_name;

// Throws std::runtime_error on a garbled string, a wrong root, an unknown or repeated name, or a
// value outside the .ami file's range.
Settings parse_settings(const std::string &text);

}  // namespace krivt
