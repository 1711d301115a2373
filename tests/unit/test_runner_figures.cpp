#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "simulation/figures.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

// The log of runner_good.sp at typ_1p20V_25C, as ngspice 45 wrote it.
const std::string good_log = R"(
Note: No compatibility mode selected!


Circuit: rc step into a 1 pf load, at the corner's supply

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
out                                          0
sensed                                      25
btemperature#branch                          0
vin#branch                                   0


No. of Data Rows : 1018
settled             =  1.199852e+00
temperature         =  2.500000e+01
delay               =  5.390774e-10 targ=  1.539494e-09 trig=  1.000417e-09
complete = 1
Note: Simulation executed from .control section
)";

std::string garbled_message(const std::string& text) {
    try {
        read_figures(text, "run.log");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// GOOD LOGS
TEST_CASE("the figures of a good ngspice log", "[figures]") {
    Figures figures = read_figures(good_log, "run.log");
    REQUIRE(figures.size() == 4);
    CHECK(figures.at("settled") == 1.199852);
    CHECK(figures.at("temperature") == 25.0);
    CHECK(figures.at("delay") == 5.390774e-10);
    CHECK(figures.at("complete") == 1.0);
}

TEST_CASE("a meas line keeps its first value and drops targ and trig", "[figures]") {
    Figures figures = read_figures("rise   =  -1.5e-11 targ=  2.0e-09 trig=  1.0e-09\n", "run.log");
    REQUIRE(figures.size() == 1);
    CHECK(figures.at("rise") == -1.5e-11);

    figures = read_figures("peak                =  7.399184e-01 at=  1.500000e-09\n", "run.log");
    CHECK(figures.at("peak") == 0.7399184);
}

TEST_CASE("numbers in every plain decimal form", "[figures]") {
    Figures figures = read_figures("a = 12\nb = -0.5\nc = .25\nd = +3.\ne = 1E3\nf_2.x = 4e-3\n\t g=7\r\n", "post.log");
    CHECK(figures.at("a") == 12.0);
    CHECK(figures.at("b") == -0.5);
    CHECK(figures.at("c") == 0.25);
    CHECK(figures.at("d") == 3.0);
    CHECK(figures.at("e") == 1000.0);
    CHECK(figures.at("f_2.x") == 0.004);
    CHECK(figures.at("g") == 7.0);
}

TEST_CASE("lines of another form are ignored", "[figures]") {
    const std::string text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                             "No. of Data Rows : 1018\n"
                             "Total elapsed time (seconds) = 0.287\n"
                             "abstol      (current) = 1e-12\n"
                             "v(out) = 1.200000e+00\n"
                             "result supply=1.2 trip=0.6\n"
                             "2nd = 4\n"
                             "= 5\n"
                             "Error: measure  never  when(WHEN) : out of interval\n"
                             "0\t0.000000e+00\t0.000000e+00\n"
                             "Stack = 0 bytes.\n";
    CHECK(read_figures(text, "run.log").empty());
    CHECK(read_figures("", "run.log").empty());
}

// GARBLED VALUES
TEST_CASE("a garbled value is an error that names the line", "[figures]") {
    for (const std::string value : {"1.2V", "1.2.3", "nan", "NaN", "inf", "-inf", "", "0x10", "1e999", "failed", "1e",
                                    "e5", "-", "1,2"}) {
        std::string message = garbled_message("complete = 1\ngain = " + value + "\n");
        INFO("value '" << value << "'");
        CHECK_THAT(message, ContainsSubstring("run.log line 2"));
        std::string printed = value.empty() ? "gain =" : "gain = " + value;
        CHECK_THAT(message, ContainsSubstring("garbled figure '" + printed + "'"));
    }
}

TEST_CASE("an echo of a failed measure leaves an empty value", "[figures]") {
    CHECK_THAT(garbled_message("nothing = \n"), ContainsSubstring("run.log line 1: garbled figure 'nothing ='"));
}

// NAMES PRINTED TWICE
TEST_CASE("a name printed twice with different values is an error", "[figures]") {
    std::string message = garbled_message("delay = 1.0e-11\nother = 3\ndelay = 2.0e-11\n");
    CHECK_THAT(message, ContainsSubstring("run.log line 3: delay = 2.0e-11"));
    CHECK_THAT(message, ContainsSubstring("run.log line 1"));

    CHECK_THAT(garbled_message("complete = 1\ncomplete = 0\n"), ContainsSubstring("line 2"));
    CHECK_THAT(garbled_message("x = 8.892595e-10\nx = 8.8927E-10\n"), ContainsSubstring("line 2"));
}

TEST_CASE("one value printed at two precisions is one figure", "[figures]") {
    Figures figures = read_figures("delay = 8.8926E-10\ndelay = 8.892595e-10\ncomplete = 1.000000e+00\n"
                                   "complete = 1\n",
                                   "run.log");
    CHECK(figures.at("delay") == 8.892595e-10);
    CHECK(figures.at("complete") == 1.0);
}

TEST_CASE("a name in two logs is held to one value", "[figures]") {
    FigureReader reader;
    reader.read("complete = 1\ndelay = 1e-11\n", "run.log");
    reader.read("complete = 1\nenergy = 2e-15\n", "post.log");
    Figures figures = reader.figures();
    CHECK(figures.size() == 3);
    CHECK(figures.at("energy") == 2e-15);

    try {
        reader.read("\ndelay = 3e-11\n", "post.log");
        FAIL("a second value of delay was taken");
    } catch (const std::runtime_error& error) {
        CHECK_THAT(error.what(), ContainsSubstring("post.log line 2: delay = 3e-11"));
        CHECK_THAT(error.what(), ContainsSubstring("run.log line 2"));
    }
}
