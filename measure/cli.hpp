#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace cli {

inline double parse_number(const std::string &option, const std::string &text) {
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(option + " takes a number, not '" + text + "'");
    return value;
}

// one input file and --name value pairs, in their order
struct Arguments {
    bool help = false;
    std::string path;
    std::vector<std::pair<std::string, std::string>> options;
};

inline Arguments parse_arguments(int argc, char **argv) {
    Arguments arguments;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--help" || argument == "-h") {
            arguments.help = true;
            continue;
        }
        if (argument.rfind("--", 0) != 0) {
            if (!arguments.path.empty())
                throw std::runtime_error("more than one input file");
            arguments.path = argument;
            continue;
        }
        if (i + 1 >= argc)
            throw std::runtime_error(argument + " needs a value");
        arguments.options.emplace_back(argument, argv[++i]);
    }
    return arguments;
}

// --columns list, comma separated
inline std::vector<std::string> split_names(const std::string &text) {
    std::vector<std::string> names;
    std::size_t position = 0;
    while (true) {
        std::size_t comma = text.find(',', position);
        names.push_back(text.substr(position, comma - position));
        if (comma == std::string::npos)
            break;
        position = comma + 1;
    }
    return names;
}

inline std::size_t find_column(const std::vector<std::string> &names, const std::string &role) {
    std::size_t found = names.size();
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (names[i] != role)
            continue;
        if (found != names.size())
            throw std::runtime_error("--columns names " + role + " twice");
        found = i;
    }
    if (found == names.size())
        throw std::runtime_error("--columns names no " + role + " vector");
    return found;
}

// every failure is one line on stderr and exit code 1, with nothing on stdout
template <typename Run>
int guarded(Run run) {
    try {
        return run();
    } catch (const std::exception &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}

}  // namespace cli
