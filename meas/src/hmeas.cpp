// ----------------------------------------------------------------------------
// hmeas.cpp : measurement tool for the bench waveforms
// ----------------------------------------------------------------------------
#include <iostream>

#include "command.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
    using namespace hammock;
    if (argc < 2 || !commands().count(argv[1])) {
        std::cerr << "usage: hmeas COMMAND ARGS\n";
        for (const auto& [name, command] : commands()) std::cerr << "  " << command.usage << "\n";
        return 2;
    }
    try {
        commands()[argv[1]].run(Arguments(argv + 2, argv + argc), std::cout);
    } catch (const std::exception& error) {
        std::cerr << "hmeas " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
