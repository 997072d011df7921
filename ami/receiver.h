// Bit-by-bit slicer and one-tap DFE for AMI_GetWave
#pragma once

#include <random>
#include <string>

#include "parameters.h"

namespace krivt {

class Receiver {
public:
    Receiver(const Settings &settings, double sample_interval, double bit_time, double first_instant,
             double h1_applied);

    // Equalises the samples in place and writes the clock times of the decisions made, ended by -1.
    void process(double *wave, long size, double *clock_times);

    std::string parameters_out;
    std::string message;

private:
    double draw_jitter();

    Settings settings;
    double sample_interval;
    double bit_time;
    double first_instant;
    double h1_applied;
    double threshold;

    std::mt19937_64 generator;
    std::normal_distribution<double> normal{0.0, 1.0};

    long samples_seen = 0;
    double previous_input = 0;
    long bit = 0;
    double next_instant = 0;
    double feedback = 0;
    double pending_feedback = 0;
    double pending_time = 0;
    bool pending = false;
};

}  // namespace krivt
