#include <filesystem>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "simulation/runner.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

const RunPlaces places{"/kits", "/project"};

RunRequest slow_request() {
    RunRequest request;
    request.deck = "benches/probe.sp";
    request.corner = named_corner("ss");
    request.parameters = {{"width", "2u"}, {"cload", "5f"}};
    request.netlists = {"/cells/fitswing_rxen_1.spice", "/cells/fitswing_ddcd_4.spice"};
    return request;
}

std::string good_deck() { return std::string(FITSWING_SOURCE_DIR) + "/tests/cases/runner_good.sp"; }

}  // namespace

// ASSEMBLY
TEST_CASE("the assembled deck: header, parameters, netlists, body, parameters again", "[runner]") {
    const std::string deck = "Receiver trip point\n"
                             ".lib cornerMOSlv.lib mos_tt\n"
                             ".param vdd=1.0 width=1u\n"
                             ".LIB '$ROOT/models/extra.lib' typ\n"
                             "+ more_of_the_lib_line\n"
                             ".include $ROOT/cells/load.spice\n"
                             ".include \"${ROOT}/cells/line.spice\"\n"
                             "* $ROOTS and $ROOT_X stay\n"
                             ".subckt load a\n"
                             "c1 a 0 {cload}\n"
                             ".ends\n"
                             "+ no continuation of a .lib\n"
                             ".control\n"
                             "echo \"complete = 1\"\n"
                             ".endc\n"
                             ".end\n"
                             "after the end\n";
    const std::string expected = "Receiver trip point\n"
                                 ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"
                                 ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n"
                                 ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"
                                 ".option seed=1\n"
                                 ".options num_threads=1\n"
                                 ".temp 125\n"
                                 ".param vdd=1.08\n"
                                 ".param cload=5f\n"
                                 ".param width=2u\n"
                                 ".include \"/cells/fitswing_rxen_1.spice\"\n"
                                 ".include \"/cells/fitswing_ddcd_4.spice\"\n"
                                 ".param vdd=1.0 width=1u\n"
                                 ".include /project/cells/load.spice\n"
                                 ".include \"/project/cells/line.spice\"\n"
                                 "* $ROOTS and $ROOT_X stay\n"
                                 ".subckt load a\n"
                                 "c1 a 0 {cload}\n"
                                 ".ends\n"
                                 "+ no continuation of a .lib\n"
                                 ".control\n"
                                 "echo \"complete = 1\"\n"
                                 ".endc\n"
                                 "* The last .param of a name wins, so these hold over the deck's own values.\n"
                                 ".param vdd=1.08\n"
                                 ".param cload=5f\n"
                                 ".param width=2u\n"
                                 ".end\n"
                                 "after the end\n";
    CHECK(assemble_deck(deck, slow_request(), places) == expected);
}

TEST_CASE("a deck without .end gets one after the parameters", "[runner]") {
    RunRequest request = slow_request();
    request.parameters.clear();
    request.netlists.clear();
    request.corner = named_corner("fast_1p32V_m40C");
    std::string text = assemble_deck("RC\r\nr1 a 0 1k\r\n.ends\r\n.endc\r\n", request, places);
    CHECK_THAT(text, ContainsSubstring(".temp -40\n.param vdd=1.32\nr1 a 0 1k\n"));
    CHECK_THAT(text, ContainsSubstring(".endc\n* The last .param of a name wins, so these hold over the deck's own "
                                       "values.\n.param vdd=1.32\n.end\n"));
    CHECK(text.find('\r') == std::string::npos);
}

TEST_CASE("the last .end of any case is the deck's end", "[runner]") {
    std::string text = assemble_deck("RC\nr1 a 0 1k\n  .END  \n", slow_request(), places);
    CHECK_THAT(text, ContainsSubstring(".param width=2u\n  .END  \n"));
    CHECK(text.rfind("  .END  \n") == text.size() - 9);
}

TEST_CASE("the kit's own files are reached through $PDK_ROOT", "[runner]") {
    std::string text = assemble_deck("Source gate\n"
                                     ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
                                     ".include \"${PDK_ROOT}/extra.spice\"\n"
                                     "* $PDK_ROOTS, $PDK_ROOT_X and $ROOT/x stay apart\n",
                                     slow_request(), places);
    CHECK_THAT(text, ContainsSubstring(".include /kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"));
    CHECK_THAT(text, ContainsSubstring(".include \"/kits/extra.spice\"\n"));
    CHECK_THAT(text, ContainsSubstring("* $PDK_ROOTS, $PDK_ROOT_X and /project/x stay apart\n"));
}

TEST_CASE("relative netlists are included by their whole path", "[runner]") {
    RunRequest request = slow_request();
    request.netlists = {"build/spice/fitswing_rxen_1.spice"};
    std::string text = assemble_deck("RC\n.end\n", request, places);
    std::string whole = (std::filesystem::current_path() / "build/spice/fitswing_rxen_1.spice").string();
    CHECK_THAT(text, ContainsSubstring(".include \"" + whole + "\"\n"));
}

TEST_CASE("an empty deck is refused", "[runner]") {
    CHECK_THROWS_WITH(assemble_deck("", slow_request(), places), ContainsSubstring("is empty"));
}

// CORNERS
TEST_CASE("the named corners", "[runner]") {
    Corner typical = named_corner("tt");
    CHECK(typical.name == "typ_1p20V_25C");
    CHECK(typical.process == "tt");
    CHECK(typical.vdd == 1.20);
    CHECK(typical.temperature == 25.0);
    CHECK(named_corner("ss").name == "slow_1p08V_125C");
    CHECK(named_corner("ff").name == "fast_1p32V_m40C");

    Corner cold = named_corner("slow_1p08V_m40C");
    CHECK(cold.process == "ss");
    CHECK(cold.vdd == 1.08);
    CHECK(cold.temperature == -40.0);

    CHECK_THROWS_WITH(named_corner("sf"), ContainsSubstring("unknown corner 'sf'"));
    CHECK_THROWS_WITH(named_corner("typ"), ContainsSubstring("slow_1p08V_m40C"));
}

// REQUEST CHECKS
TEST_CASE("requests that can't run are refused", "[runner]") {
    RunRequest request = slow_request();
    request.netlists.clear();
    request.deck = good_deck();
    CHECK_NOTHROW(check_request(request));

    RunRequest missing = request;
    missing.deck = "tests/cases/no_such_deck.sp";
    CHECK_THROWS_WITH(check_request(missing), ContainsSubstring("no_such_deck.sp: no such file"));

    RunRequest no_netlist = request;
    no_netlist.netlists = {"no_such_netlist.spice"};
    CHECK_THROWS_WITH(check_request(no_netlist), ContainsSubstring("no_such_netlist.spice: no such file"));

    RunRequest process = request;
    process.corner.process = "sf";
    CHECK_THROWS_WITH(check_request(process), ContainsSubstring("process 'sf'"));

    RunRequest supply = request;
    supply.parameters["VDD"] = "1.0";
    CHECK_THROWS_WITH(check_request(supply), ContainsSubstring("--vdd"));

    RunRequest bad_name = request;
    bad_name.parameters["2w"] = "1u";
    CHECK_THROWS_WITH(check_request(bad_name), ContainsSubstring("not a SPICE name"));

    RunRequest empty = request;
    empty.parameters["width"] = " ";
    CHECK_THROWS_WITH(check_request(empty), ContainsSubstring("needs a value"));
}

TEST_CASE("a mismatch sample takes the kit's mismatch sections and its own seed", "[runner]") {
    RunRequest request = slow_request();
    std::string nominal = assemble_deck("Probe\n.end\n", request, places);
    CHECK_THAT(nominal, ContainsSubstring("cornerMOSlv.lib mos_ss\n"));
    CHECK_THAT(nominal, ContainsSubstring(".option seed=1\n"));

    request.mismatch_seed = 7;
    std::string sample = assemble_deck("Probe\n.end\n", request, places);
    CHECK_THAT(sample, ContainsSubstring("cornerMOSlv.lib mos_ss_mismatch\n"));
    CHECK_THAT(sample, ContainsSubstring("cornerRES.lib res_typ_mismatch\n"));
    CHECK_THAT(sample, ContainsSubstring(".option seed=7\n"));
}
