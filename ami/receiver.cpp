#include "receiver.h"

namespace krivt {

Receiver::Receiver(const Settings &settings, double sample_interval, double bit_time, double first_instant,
                   double h1_applied)
    : settings(settings),
      sample_interval(sample_interval),
      bit_time(bit_time),
      first_instant(first_instant),
      h1_applied(h1_applied),
      threshold(settings.vref_offset + settings.slicer_offset),
      generator(static_cast<std::mt19937_64::result_type>(settings.seed)) {
    // the first bit is taken as following a 0, as the slicers start on the minus side
    feedback = -h1_applied;
    next_instant = first_instant + draw_jitter();
}

double Receiver::draw_jitter() {
    return settings.jitter * normal(generator);
}

void Receiver::process(double *wave, long size, double *clock_times) {
    long clocks = 0;
    for (long n = 0; n < size; ++n) {
        double time = samples_seen * sample_interval;
        double input = wave[n];

        if (pending && time >= pending_time) {
            feedback = pending_feedback;
            pending = false;
        }

        // decisions between the last sample and this one
        while (time >= next_instant) {
            double fraction = samples_seen == 0 ? 1.0 : 1.0 - (time - next_instant) / sample_interval;
            double level = previous_input + fraction * (input - previous_input);
            double noise = settings.noise * normal(generator);
            bool one = level - feedback + noise > threshold;

            double nominal = first_instant + bit * bit_time;
            clock_times[clocks++] = next_instant - bit_time / 2;
            pending_feedback = one ? h1_applied : -h1_applied;
            pending_time = nominal + bit_time / 2;
            pending = true;

            ++bit;
            next_instant = first_instant + bit * bit_time + draw_jitter();
        }

        wave[n] = input - feedback;
        previous_input = input;
        ++samples_seen;
    }
    clock_times[clocks] = -1;
}

}  // namespace krivt
