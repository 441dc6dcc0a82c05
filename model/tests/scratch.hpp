// ----------------------------------------------------------------------------
// scratch.hpp : temporary folders and parameter texts for tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "params.hpp"

namespace hammock::test {

// Own folder from mkdtemp, removed with everything in it
class Scratch {
public:
    Scratch() {
        std::string pattern = (std::filesystem::temp_directory_path() / "hammock_model_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
        folder_ = pattern;
    }
    ~Scratch() {
        std::error_code ignored;
        std::filesystem::remove_all(folder_, ignored);
    }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    std::string write(const std::string& name, const std::string& text) const {
        std::string path = (folder_ / name).string();
        std::ofstream(path) << text;
        return path;
    }
    std::string path(const std::string& name) const { return (folder_ / name).string(); }

private:
    std::filesystem::path folder_;
};

inline std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

inline std::string nominal_text() { return read_text(std::string(HAMMOCK_CASES) + "/model_nominal.txt"); }

// The text with every line of a key replaced, or removed when the line is empty
inline std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream in(text);
    std::string out, row;
    bool placed = false;
    while (std::getline(in, row)) {
        std::istringstream words(row);
        std::string first;
        words >> first;
        if (first == key) {
            if (!placed && !line.empty()) out += line + "\n";
            placed = true;
            continue;
        }
        out += row + "\n";
    }
    if (!placed && !line.empty()) out += line + "\n";
    return out;
}

inline model::Params parse_text(const std::string& text) {
    std::istringstream in(text);
    return model::Params::parse(in, "test");
}

// Every band of one law: f = f0 (1 + slope (v - 0.9)) scaled by band_step per band
inline std::string linear_osc(double f0, double slope, double band_step) {
    std::string lines;
    for (int band = 0; band < model::kBands; ++band)
        for (double vctrl : {0.3, 0.9, 1.5}) {
            double freq = f0 * std::pow(1.0 + band_step, 16 - band) * (1.0 + slope * (vctrl - 0.9));
            std::ostringstream line;
            line.precision(12);
            line << "osc " << band << " " << vctrl << " " << freq << "\n";
            lines += line.str();
        }
    return lines;
}

}  // namespace hammock::test
