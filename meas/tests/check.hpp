// ----------------------------------------------------------------------------
// check.hpp : unit test registry and checks
// ----------------------------------------------------------------------------
#pragma once

#include <stdlib.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace hammock::test {

struct Case {
    std::string name;
    std::function<void()> body;
    std::string miss;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

inline int& failures() {
    static int count = 0;
    return count;
}

struct Add {
    Add(const std::string& name, std::function<void()> body, const std::string& miss = "") {
        cases().push_back({name, body, miss});
    }
};

inline std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// Figures printed as "name = number", by name
inline std::map<std::string, double> figures(const std::string& printed) {
    std::map<std::string, double> found;
    std::istringstream lines(printed);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) found[name] = value;
    return found;
}

inline void fail(const std::string& what, const char* file, int line) {
    std::cerr << file << ":" << line << ": " << what << "\n";
    ++failures();
}

// Temporary folder of one test case, made by mkdtemp and removed with its files
class Folder {
public:
    Folder() {
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base && *base ? base : "/tmp") + "/hammock_test_XXXXXX";
        std::vector<char> name(pattern.begin(), pattern.end());
        name.push_back('\0');
        if (!mkdtemp(name.data())) throw std::runtime_error("mkdtemp failed for " + pattern);
        root_ = name.data();
    }
    ~Folder() {
        std::error_code ignored;
        std::filesystem::remove_all(root_, ignored);
    }
    Folder(const Folder&) = delete;
    Folder& operator=(const Folder&) = delete;

    std::string path(const std::string& name) const { return root_ + "/" + name; }

    std::string write(const std::string& name, const std::string& text) const {
        std::string file = path(name);
        std::ofstream out(file);
        out << text;
        if (!out) throw std::runtime_error("cannot write " + file);
        return file;
    }

private:
    std::string root_;
};

}  // namespace hammock::test

#define TEST(name)                                                  \
    static void name();                                             \
    static hammock::test::Add add_##name(#name, name);              \
    static void name()

// A case that fails and stays in: its failure is printed with the reason and
// does not fail the run
#define MISS(name, reason)                                          \
    static void name();                                             \
    static hammock::test::Add add_##name(#name, name, reason);      \
    static void name()

#define CHECK(condition) \
    do { if (!(condition)) hammock::test::fail("CHECK(" #condition ")", __FILE__, __LINE__); } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                                  \
    do {                                                                                         \
        double a_ = (actual), e_ = (expected);                                                   \
        if (!(std::fabs(a_ - e_) <= (tolerance)))                                                \
            hammock::test::fail(std::string(#actual " = ") + hammock::test::text(a_) +             \
                                    ", expected " + hammock::test::text(e_), __FILE__, __LINE__);  \
    } while (0)

#define CHECK_THROWS(expression)                                                              \
    do {                                                                                      \
        bool thrown_ = false;                                                                 \
        try { (void)(expression); } catch (const std::exception&) { thrown_ = true; }        \
        if (!thrown_) hammock::test::fail("no exception from " #expression, __FILE__, __LINE__); \
    } while (0)
