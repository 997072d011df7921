#include "eye.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace krivt {

namespace {

const double pi = 3.14159265358979323846;

// statistical eye grid, as the Python model takes it
const double offset_step = 3e-12;
const double bin_volts = 0.2e-3;
const long bins = 8192;
const double closed_level = -0.6;
const double jitter_reach_sigmas = 5.0;
const double offset_span_ui = 0.75;

// slope cursors taken pattern by pattern, besides the main cursor
const size_t slope_taps = 6;

// cursors counted in the opening that places the sampling instant
const long precursors_counted = 4;
const long postcursors_counted = 32;

double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double fraction = (at - x[upper - 1]) / (x[upper] - x[upper - 1]);
    return y[upper - 1] + fraction * (y[upper] - y[upper - 1]);
}

void fft(std::vector<std::complex<double>> &data, bool inverse) {
    size_t size = data.size();
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        double angle = 2 * pi / static_cast<double>(length) * (inverse ? 1 : -1);
        for (size_t start = 0; start < size; start += length) {
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> twiddle = std::polar(1.0, angle * static_cast<double>(k));
                std::complex<double> even = data[start + k];
                std::complex<double> odd = data[start + k + length / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
            }
        }
    }
}

double opening(const Pulse &pulse, double instant) {
    double ui = pulse.bit_time;
    double main = pulse.at(instant);
    double spread = 0;
    for (long k = -precursors_counted; k <= postcursors_counted; ++k)
        if (k != 0 && k != 1)
            spread += std::fabs(pulse.at(instant + k * ui));
    return main - spread;
}

// linear between samples, held at the ends
double interpolate(const std::vector<double>& samples, double position) {
    if (position <= 0)
        return samples.front();
    long below = static_cast<long>(std::floor(position));
    if (below >= static_cast<long>(samples.size()) - 1)
        return samples.back();
    double fraction = position - below;
    return samples[below] + fraction * (samples[below + 1] - samples[below]);
}

// The spectra leave a ripple of round-off on the distribution functions. Where it comes near the
// target rate the tail search would stop on the ripple, so such a rate is refused.
void check_precision(const std::vector<double> &ones, const std::vector<double> &zeros, double ber) {
    double ripple = 0;
    for (size_t n = 1; n < ones.size(); ++n) {
        ripple = std::max(ripple, ones[n - 1] - ones[n]);
        ripple = std::max(ripple, zeros[n] - zeros[n - 1]);
    }
    if (ripple > ber / 10)
        throw std::runtime_error("the eye at a rate of " + std::to_string(ber) +
                                 " lies below the method's numerical ripple of " + std::to_string(ripple));
}

}  // namespace

double Pulse::at(double time) const {
    return interpolate(values, time / sample_interval);
}

double Cursors::of(long k) const {
    for (size_t i = 0; i < index.size(); ++i)
        if (index[i] == k)
            return value[i];
    throw std::runtime_error("no cursor " + std::to_string(k) + " inside the impulse response");
}

Pulse pulse_of(const double *impulse, long length, double sample_interval, double bit_time) {
    if (length < 2 || sample_interval <= 0 || bit_time <= 0)
        throw std::runtime_error("impulse response needs two samples and positive sample interval and bit time");
    std::vector<double> step(length);
    double sum = 0;
    for (long n = 0; n < length; ++n) {
        sum += impulse[n] * sample_interval;
        step[n] = sum;
    }

    Pulse pulse{std::vector<double>(length), sample_interval, bit_time, std::vector<double>(length)};
    Pulse shifted{step, sample_interval, bit_time, {}};
    for (long n = 0; n < length; ++n) {
        double earlier = n * sample_interval - bit_time;
        double before = earlier < 0 ? 0.0 : shifted.at(earlier);
        pulse.values[n] = (step[n] - before) / 2;
    }
    // central differences inside, one-sided at the ends
    const std::vector<double> &v = pulse.values;
    pulse.slopes[0] = (v[1] - v[0]) / sample_interval;
    pulse.slopes[length - 1] = (v[length - 1] - v[length - 2]) / sample_interval;
    for (long n = 1; n < length - 1; ++n)
        pulse.slopes[n] = (v[n + 1] - v[n - 1]) / (2 * sample_interval);
    return pulse;
}

double edge_crossing(const double *impulse, long length, double sample_interval) {
    double final_level = 0;
    for (long n = 0; n < length; ++n)
        final_level += impulse[n] * sample_interval;
    if (!(final_level > 0))
        throw std::runtime_error("the impulse response has no positive step");

    double level = final_level / 2;
    double previous = 0;
    double sum = 0;
    for (long n = 0; n < length; ++n) {
        sum += impulse[n] * sample_interval;
        if (sum >= level) {
            if (n == 0)
                return 0;
            return (n - 1 + (level - previous) / (sum - previous)) * sample_interval;
        }
        previous = sum;
    }
    throw std::runtime_error("the step never crosses half its final level");
}

double best_sample_offset(const Pulse &pulse, double crossing) {
    double best_offset = 0;
    double best_opening = -1e300;
    long count = static_cast<long>(std::ceil(pulse.bit_time / pulse.sample_interval - 1e-9));
    for (long i = 0; i < count; ++i) {
        double offset = i * pulse.sample_interval;
        double open = opening(pulse, crossing + offset);
        if (open > best_opening) {
            best_opening = open;
            best_offset = offset;
        }
    }
    return best_offset;
}

double Pulse::slope_at(double time) const {
    return interpolate(slopes, time / sample_interval);
}

Cursors cursors_at(const Pulse &pulse, double instant) {
    double ui = pulse.bit_time;
    double last_time = (pulse.values.size() - 1) * pulse.sample_interval;
    long first = -static_cast<long>(std::floor(instant / ui));
    long end = static_cast<long>(std::floor((last_time - instant) / ui));
    Cursors cursors;
    for (long k = first; k < end; ++k) {
        cursors.index.push_back(k);
        cursors.value.push_back(pulse.at(instant + k * ui));
    }
    return cursors;
}

double applied_h1(const Settings &settings, double channel_h1) {
    if (!settings.h1_trained)
        return settings.h1;
    if (settings.h1_step <= 0)
        return channel_h1;
    return std::round(channel_h1 / settings.h1_step) * settings.h1_step;
}

// Distribution function of main + sum(+/- isi[k]) + Gaussian noise on the grid, from its
// characteristic function, a product of cosines.
std::vector<double> level_cdf(double main, const std::vector<double> &isi, double noise,
                              const std::vector<double> &grid) {
    size_t size = grid.size();
    double step = grid[1] - grid[0];
    std::vector<std::complex<double>> spectrum(size);
    for (size_t m = 0; m <= size / 2; ++m) {
        double omega = 2 * pi * static_cast<double>(m) / (static_cast<double>(size) * step);
        double product = std::exp(-0.5 * (noise * omega) * (noise * omega));
        for (double tap : isi)
            product *= std::cos(tap * omega);
        spectrum[m] = std::polar(product, -omega * (main - grid[0]));
    }
    spectrum[0] = spectrum[0].real();
    spectrum[size / 2] = spectrum[size / 2].real();
    for (size_t m = 1; m < size / 2; ++m)
        spectrum[size - m] = std::conj(spectrum[m]);

    fft(spectrum, true);
    std::vector<double> cdf(size);
    double sum = 0;
    for (size_t n = 0; n < size; ++n) {
        sum += spectrum[n].real() / static_cast<double>(size);
        cdf[n] = sum;
    }
    return cdf;
}

// Distribution functions on the grid of the ones' and the zeros' levels,
// sum b[k] taps[k] - spread |sum b[k] slopes[k]| + Gaussian noise with b[0] = +1 or -1 and every
// other b[k] = +/-1 equally likely. The main cursor and the largest slope cursors are taken
// pattern by pattern; the other cursors enter through a product of cosines, their slopes taken at
// the sign that the counted cursors give. zeros holds the upper tail, P(level >= grid[n]).
void pattern_cdfs(const std::vector<double> &taps, const std::vector<double> &slopes, double spread,
                  double noise, const std::vector<double> &grid, std::vector<double> &ones,
                  std::vector<double> &zeros) {
    size_t size = grid.size();
    size_t half = size / 2;
    double step = grid[1] - grid[0];

    std::vector<size_t> others;
    for (size_t k = 1; k < taps.size(); ++k)
        others.push_back(k);
    std::stable_sort(others.begin(), others.end(),
                     [&](size_t a, size_t b) { return std::fabs(slopes[a]) > std::fabs(slopes[b]); });
    size_t count = spread != 0 ? std::min(slope_taps, others.size()) : 0;
    std::vector<size_t> counted(others.begin(), others.begin() + count);
    std::vector<size_t> rest(others.begin() + count, others.end());

    std::vector<double> omega(half + 1);
    for (size_t m = 0; m <= half; ++m)
        omega[m] = 2 * pi * static_cast<double>(m) / (static_cast<double>(size) * step);
    std::vector<double> rest_minus(half + 1, 1.0), rest_plus(half + 1, 1.0);
    for (size_t m = 0; m <= half; ++m) {
        double noise_part = std::exp(-0.5 * (noise * omega[m]) * (noise * omega[m]));
        rest_minus[m] = rest_plus[m] = noise_part;
        for (size_t k : rest) {
            rest_minus[m] *= std::cos((taps[k] + spread * slopes[k]) * omega[m]);
            rest_plus[m] *= std::cos((taps[k] - spread * slopes[k]) * omega[m]);
        }
    }

    long patterns = 1L << count;
    for (int side = 0; side < 2; ++side) {
        double main = side == 0 ? 1.0 : -1.0;
        std::vector<std::complex<double>> spectrum(size);
        for (long pattern = 0; pattern < patterns; ++pattern) {
            double slope = main * slopes[0];
            double level = main * taps[0];
            for (size_t j = 0; j < count; ++j) {
                double bit = (pattern >> j) & 1 ? 1.0 : -1.0;
                slope += bit * slopes[counted[j]];
                level += bit * taps[counted[j]];
            }
            level -= spread * std::fabs(slope);
            const std::vector<double> &product = slope >= 0 ? rest_plus : rest_minus;
            for (size_t m = 0; m <= half; ++m)
                spectrum[m] += std::polar(product[m] / static_cast<double>(patterns), -omega[m] * (level - grid[0]));
        }
        spectrum[0] = spectrum[0].real();
        spectrum[half] = spectrum[half].real();
        for (size_t m = 1; m < half; ++m)
            spectrum[size - m] = std::conj(spectrum[m]);
        fft(spectrum, true);
        std::vector<double> &cdf = side == 0 ? ones : zeros;
        cdf.assign(size, 0.0);
        double sum = 0;
        if (side == 0) {
            for (size_t n = 0; n < size; ++n) {
                sum += spectrum[n].real() / static_cast<double>(size);
                cdf[n] = sum;
            }
        } else {
            for (size_t n = size; n-- > 0;) {
                sum += spectrum[n].real() / static_cast<double>(size);
                cdf[n] = sum;
            }
        }
    }
}

// Width in UI of the open span that holds the offset at, its ends interpolated.
double open_width(const std::vector<double> &offsets_ui, const std::vector<double> &heights, double at) {
    if (offsets_ui.size() != heights.size() || offsets_ui.size() < 3)
        throw std::runtime_error("offsets and heights must be equal and at least 3 long");
    long count = static_cast<long>(heights.size());
    long centre = 0;
    for (long i = 1; i < count; ++i)
        if (std::fabs(offsets_ui[i] - at) < std::fabs(offsets_ui[centre] - at))
            centre = i;
    if (heights[centre] <= 0)
        return 0;

    double ends[2];
    for (int side = 0; side < 2; ++side) {
        long direction = side == 0 ? -1 : 1;
        long index = centre;
        while (index + direction >= 0 && index + direction < count && heights[index + direction] > 0)
            index += direction;
        long outer = index + direction;
        if (outer < 0 || outer >= count)
            throw std::runtime_error("the eye is open to the end of the offsets");
        double x0 = offsets_ui[index], x1 = offsets_ui[outer];
        double y0 = heights[index], y1 = heights[outer];
        ends[side] = x0 + (x1 - x0) * y0 / (y0 - y1);
    }
    return ends[1] - ends[0];
}

Eye statistical_eye(const double *impulse, long length, double sample_interval, double bit_time,
                    const Settings &settings) {
    Pulse pulse = pulse_of(impulse, length, sample_interval, bit_time);
    double crossing = edge_crossing(impulse, length, sample_interval);
    double centre = crossing + best_sample_offset(pulse, crossing);
    double h1 = cursors_at(pulse, centre + settings.sampling_offset).of(1);
    double applied = applied_h1(settings, h1);
    double mean_lag = (settings.lag_rise + settings.lag_fall) / 2;
    double spread = (settings.lag_rise - settings.lag_fall) / 2;

    std::vector<double> grid(bins);
    for (long i = 0; i < bins; ++i)
        grid[i] = (i - bins / 2) * bin_volts;

    long jitter_reach = settings.jitter > 0
                            ? static_cast<long>(std::ceil(jitter_reach_sigmas * settings.jitter / offset_step))
                            : 0;
    long half = std::lround(offset_span_ui * bit_time / offset_step);

    // held level distributions at each offset: the converter keeps part of its last sample, one
    // strobe period before, and holds a moving pad as it was its lag before
    std::vector<std::vector<double>> ones, zeros;
    for (long i = -half - jitter_reach; i <= half + jitter_reach; ++i) {
        double instant = centre + i * offset_step;
        Cursors cursors = cursors_at(pulse, instant);
        std::vector<size_t> order(cursors.index.size());
        for (size_t j = 0; j < order.size(); ++j)
            order[j] = j;
        std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
            return std::labs(cursors.index[a]) < std::labs(cursors.index[b]);
        });
        std::vector<double> taps, slopes;
        for (size_t j : order) {
            long k = cursors.index[j];
            double time = instant + k * bit_time;
            double earlier = time - 2 * bit_time;
            double held = (1 - settings.memory) * cursors.value[j] +
                          settings.memory * (earlier < 0 ? 0.0 : pulse.at(earlier));
            double slope = pulse.slope_at(time);
            taps.push_back(held - mean_lag * slope - (k == 1 ? applied : 0.0));
            slopes.push_back(slope);
        }
        ones.emplace_back();
        zeros.emplace_back();
        pattern_cdfs(taps, slopes, spread, settings.noise, grid, ones.back(), zeros.back());
        check_precision(ones.back(), zeros.back(), settings.ber);
    }

    // jitter mixing
    std::vector<double> weights;
    double total = 0;
    for (long j = -jitter_reach; j <= jitter_reach; ++j) {
        double ratio = j * offset_step / std::max(settings.jitter, 1e-15);
        weights.push_back(std::exp(-0.5 * ratio * ratio));
        total += weights.back();
    }
    for (double &weight : weights)
        weight /= total;

    Eye eye;
    eye.centre = centre;
    eye.h1 = h1;
    eye.h1_applied = applied;
    eye.threshold = settings.vref_offset + settings.slicer_offset;
    for (long i = -half; i <= half; ++i) {
        long index = i + half + jitter_reach;
        double upper = closed_level;
        double lower = -closed_level;
        for (long n = 0; n < bins; ++n) {
            double mixed = 0;
            for (long j = -jitter_reach; j <= jitter_reach; ++j)
                mixed += weights[j + jitter_reach] * ones[index + j][n];
            if (mixed >= settings.ber) {
                upper = grid[n];
                break;
            }
        }
        for (long n = bins; n-- > 0;) {
            double mixed = 0;
            for (long j = -jitter_reach; j <= jitter_reach; ++j)
                mixed += weights[j + jitter_reach] * zeros[index + j][n];
            if (mixed >= settings.ber) {
                lower = grid[n];
                break;
            }
        }
        eye.offsets_ui.push_back(i * offset_step / bit_time);
        eye.upper.push_back(upper);
        eye.lower.push_back(lower);
        eye.heights.push_back(2 * std::min(upper - eye.threshold, eye.threshold - lower));
    }

    double where = settings.sampling_offset / bit_time;
    eye.height = interpolate(eye.offsets_ui, eye.heights, where);
    eye.width_ui = open_width(eye.offsets_ui, eye.heights, where);
    return eye;
}

}  // namespace krivt
