// ----------------------------------------------------------------------------
// main.cpp : runs every registered unit test
// ----------------------------------------------------------------------------
#include "check.hpp"

int main() {
    using namespace hammock::test;
    int passed = 0, failed = 0, missed = 0;
    for (const auto& test : cases()) {
        int before = failures();
        try {
            test.body();
        } catch (const std::exception& error) {
            fail(std::string("unexpected exception: ") + error.what(), test.name.c_str(), 0);
        }
        if (!test.miss.empty()) {
            bool failing = failures() != before;
            failures() = before;
            if (failing) {
                ++missed;
                std::cout << "listed miss " << test.name << ": " << test.miss << "\n";
            } else {
                ++passed;
                std::cout << "listed miss " << test.name << " passes now\n";
            }
        } else if (failures() == before) {
            ++passed;
        } else {
            ++failed;
            std::cerr << "FAILED " << test.name << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed, " << missed << " listed misses\n";
    return failed == 0 ? 0 : 1;
}
