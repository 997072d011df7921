#include "parameters.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <stdexcept>
#include <vector>

namespace krivt {

const char *const root_name = "krivt_rx";

namespace {

std::vector<std::string> tokens_of(const std::string &text) {
    std::vector<std::string> tokens;
    size_t index = 0;
    while (index < text.size()) {
        char character = text[index];
        if (std::isspace(static_cast<unsigned char>(character))) {
            ++index;
        } else if (character == '(' || character == ')') {
            tokens.emplace_back(1, character);
            ++index;
        } else if (character == '"') {
            size_t end = text.find('"', index + 1);
            if (end == std::string::npos)
                throw std::runtime_error("unterminated string in the parameter string");
            tokens.push_back(text.substr(index + 1, end - index - 1));
            index = end + 1;
        } else {
            size_t end = index;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
                   text[end] != '(' && text[end] != ')')
                ++end;
            tokens.push_back(text.substr(index, end - index));
            index = end;
        }
    }
    return tokens;
}

double number_of(const std::string &name, const std::string &value) {
    const char *begin = value.c_str();
    char *end = nullptr;
    errno = 0;
    double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw std::runtime_error("parameter " + name + " is not a number: '" + value + "'");
    return number;
}

bool boolean_of(const std::string &name, const std::string &value) {
    if (value == "True")
        return true;
    if (value == "False")
        return false;
    throw std::runtime_error("parameter " + name + " is not True or False: '" + value + "'");
}

void require(bool condition, const std::string &name, const std::string &range) {
    if (!condition)
        throw std::runtime_error("parameter " + name + " must be " + range);
}

void assign(Settings &settings, const std::string &name, const std::string &value) {
    if (name == "h1_trained") {
        settings.h1_trained = boolean_of(name, value);
    } else if (name == "h1") {
        settings.h1 = number_of(name, value);
        require(std::fabs(settings.h1) <= 0.2, name, "within 0.2 V");
    } else if (name == "h1_step") {
        settings.h1_step = number_of(name, value);
        require(settings.h1_step >= 0 && settings.h1_step <= 0.05, name, "0 to 50 mV");
    } else if (name == "vref_offset") {
        settings.vref_offset = number_of(name, value);
        require(std::fabs(settings.vref_offset) <= 0.5, name, "within 0.5 V");
    } else if (name == "slicer_offset") {
        settings.slicer_offset = number_of(name, value);
        require(std::fabs(settings.slicer_offset) <= 0.2, name, "within 0.2 V");
    } else if (name == "noise") {
        settings.noise = number_of(name, value);
        require(settings.noise >= 1e-3 && settings.noise <= 0.02, name, "1 to 20 mV");
    } else if (name == "jitter") {
        settings.jitter = number_of(name, value);
        require(settings.jitter >= 0 && settings.jitter <= 50e-12, name, "0 to 50 ps");
    } else if (name == "ber") {
        settings.ber = number_of(name, value);
        require(settings.ber >= 1e-14 && settings.ber <= 1e-3, name, "1e-14 to 1e-3");
    } else if (name == "sampling_offset") {
        settings.sampling_offset = number_of(name, value);
        require(std::fabs(settings.sampling_offset) <= 312.5e-12, name, "within 312.5 ps");
    } else if (name == "lag_rise" || name == "lag_fall") {
        double lag = number_of(name, value);
        require(std::fabs(lag) <= 100e-12, name, "within 100 ps");
        (name == "lag_rise" ? settings.lag_rise : settings.lag_fall) = lag;
    } else if (name == "memory") {
        settings.memory = number_of(name, value);
        require(std::fabs(settings.memory) <= 0.2, name, "within 0.2");
    } else if (name == "seed") {
        double seed = number_of(name, value);
        require(seed >= 0 && seed == std::floor(seed) && seed <= 1e6, name, "a whole number from 0 to 1000000");
        settings.seed = static_cast<long>(seed);
    } else {
        throw std::runtime_error("unknown parameter " + name);
    }
}

}  // namespace

Settings parse_settings(const std::string &text) {
    std::vector<std::string> tokens = tokens_of(text);
    if (tokens.size() < 3 || tokens.front() != "(" || tokens[1] == "(" || tokens[1] == ")")
        throw std::runtime_error("the parameter string is not '(root (name value)...)': '" + text + "'");

    // every parenthesis closed, and the root's closed last
    long depth = 0;
    for (size_t index = 0; index < tokens.size(); ++index) {
        if (tokens[index] == "(")
            ++depth;
        else if (tokens[index] == ")")
            --depth;
        if (depth < 0 || (depth == 0 && index + 1 < tokens.size()))
            throw std::runtime_error("unbalanced parentheses in the parameter string: '" + text + "'");
    }
    if (depth != 0)
        throw std::runtime_error("unbalanced parentheses in the parameter string: '" + text + "'");
    if (tokens[1] != root_name)
        throw std::runtime_error("root name '" + tokens[1] + "' is not " + root_name);

    Settings settings;
    std::set<std::string> seen;
    size_t index = 2;
    while (index < tokens.size() - 1) {
        if (tokens[index] != "(" || index + 3 >= tokens.size() || tokens[index + 1] == "(" ||
            tokens[index + 1] == ")" || tokens[index + 2] == "(" || tokens[index + 2] == ")" ||
            tokens[index + 3] != ")")
            throw std::runtime_error("garbled parameter string near token " + std::to_string(index) + ": '" +
                                     text + "'");
        if (!seen.insert(tokens[index + 1]).second)
            throw std::runtime_error("parameter " + tokens[index + 1] + " is given twice");
        assign(settings, tokens[index + 1], tokens[index + 2]);
        index += 4;
    }
    return settings;
}

}  // namespace krivt
