// ----------------------------------------------------------------------------
// command.hpp : subcommands of the hmeas measurement tool
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace hammock {

using Arguments = std::vector<std::string>;
using CommandFunction = void (*)(const Arguments& args, std::ostream& out);

struct Command {
    CommandFunction run;
    std::string usage;
};

std::map<std::string, Command>& commands();

// Each measurement file registers its subcommand with a static instance
struct RegisterCommand {
    RegisterCommand(const std::string& name, CommandFunction run, const std::string& usage) {
        commands()[name] = {run, usage};
    }
};

// A figure named "bench.name" prints as "name = value", the form signoff reads
void print_figure(std::ostream& out, const std::string& name, double value);

double to_number(const std::string& text);

// A whole, non-negative number such as a count of periods to skip
size_t to_count(const std::string& text);

}  // namespace hammock
