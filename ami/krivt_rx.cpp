// IBIS-AMI entry points of the KRIVT receiver
#include <cmath>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>

#include "eye.h"
#include "parameters.h"
#include "receiver.h"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

std::string format(const char *name, double value) {
    char text[64];
    std::snprintf(text, sizeof text, "(%s %.9g)", name, value);
    return text;
}

// The DFE's feedback is a UI-wide pulse of -h1 that starts half a UI after the sampling instant.
// A UI-wide pulse of area A on the pulse response is a single impulse sample of A / dt.
void cancel_h1(double *impulse, long length, double sample_interval, double instant, double bit_time,
               double h1_applied) {
    long index = std::lround((instant + bit_time / 2) / sample_interval);
    if (index < 0 || index >= length)
        return;
    impulse[index] -= 2 * h1_applied / sample_interval;
}

}  // namespace

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg) {
    static std::string early_failure;
    krivt::Receiver *receiver = nullptr;
    try {
        if (impulse_matrix == nullptr || AMI_parameters_in == nullptr)
            throw std::runtime_error("no impulse response or parameter string");
        if (aggressors < 0 || row_size < 2)
            throw std::runtime_error("row size below 2 or a negative aggressor count");
        if (!(sample_interval > 0) || !(bit_time > 2 * sample_interval))
            throw std::runtime_error("bit time must span more than two sample intervals");
        for (long n = 0; n < row_size; ++n)
            if (!std::isfinite(impulse_matrix[n]))
                throw std::runtime_error("the impulse response holds a value that is not finite");

        krivt::Settings settings = krivt::parse_settings(AMI_parameters_in);
        krivt::Eye eye = krivt::statistical_eye(impulse_matrix, row_size, sample_interval, bit_time, settings);
        double instant = eye.centre + settings.sampling_offset;
        cancel_h1(impulse_matrix, row_size, sample_interval, instant, bit_time, eye.h1_applied);

        receiver = new krivt::Receiver(settings, sample_interval, bit_time, instant, eye.h1_applied);
        receiver->parameters_out = std::string("(") + krivt::root_name + " " + format("eye_height", eye.height) +
                                   format("eye_width", eye.width_ui) + format("h1_applied", eye.h1_applied) +
                                   format("sampling_time", instant) + ")";
        char text[160];
        std::snprintf(text, sizeof text, "eye %.2f mV by %.4f UI at %g, h1 %.2f mV applied as %.2f mV",
                      eye.height * 1e3, eye.width_ui, settings.ber, eye.h1 * 1e3, eye.h1_applied * 1e3);
        receiver->message = text;
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
        if (AMI_memory_handle)
            *AMI_memory_handle = receiver;
        if (msg)
            *msg = const_cast<char *>(receiver->message.c_str());
        return 1;
    } catch (const std::exception &error) {
        delete receiver;
        early_failure = std::string("krivt_rx: ") + error.what();
        if (AMI_parameters_out)
            *AMI_parameters_out = nullptr;
        if (AMI_memory_handle)
            *AMI_memory_handle = nullptr;
        if (msg)
            *msg = const_cast<char *>(early_failure.c_str());
        return 0;
    }
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory_handle) {
    auto *receiver = static_cast<krivt::Receiver *>(AMI_memory_handle);
    if (receiver == nullptr || wave == nullptr || clock_times == nullptr || wave_size < 0)
        return 0;
    receiver->process(wave, wave_size, clock_times);
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory_handle) {
    delete static_cast<krivt::Receiver *>(AMI_memory_handle);
    return 1;
}
