// ----------------------------------------------------------------------------
// command.cpp : subcommand table and figure printing
// ----------------------------------------------------------------------------
#include "command.hpp"

#include <cmath>
#include <cstdio>

#include "wave.hpp"

namespace hammock {

std::map<std::string, Command>& commands() {
    static std::map<std::string, Command> table;
    return table;
}

void print_figure(std::ostream& out, const std::string& name, double value) {
    if (!std::isfinite(value)) throw MeasureError(name + " is not finite");
    // signoff files each printed figure under its bench, so a name given as
    // "bench.figure" prints as "figure"
    auto dot = name.find('.');
    std::string figure = dot == std::string::npos ? name : name.substr(dot + 1);
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << figure << " = " << text << "\n";
}

double to_number(const std::string& text) {
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw MeasureError("not a number '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value)) throw MeasureError("not a number '" + text + "'");
    return value;
}

size_t to_count(const std::string& text) {
    double value = to_number(text);
    if (value < 0 || value != static_cast<double>(static_cast<size_t>(value)))
        throw MeasureError("not a whole count '" + text + "'");
    return static_cast<size_t>(value);
}

}  // namespace hammock
