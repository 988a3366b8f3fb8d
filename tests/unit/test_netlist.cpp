#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>
#include <vector>

#include "spice/netlist.h"

using amber::spice::NetlistError;
using amber::spice::parse_subcircuits;
using amber::testing::case_file;
using amber::testing::mentions;

namespace {

std::string failure(const std::string& text) {
    return amber::testing::message_of<NetlistError>([&] { parse_subcircuits(text, "n.spice"); });
}

std::string source(const std::string& path) { return std::string(AMBER_SOURCE_DIR) + "/" + path; }

}  // namespace

TEST_CASE("netlist: subcircuits with their ports", "[netlist]") {
    const auto found = parse_subcircuits("* two cells\n"
                                         ".SUBCKT a A Y\n"
                                         "+ VDD $ the supply\n"
                                         "* a comment between\n"
                                         "+ VSS\n"
                                         "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                         ".ends a\n"
                                         "\n"
                                         ".subckt b P VDD VSS params: w=1u\n"
                                         ".ends\n",
                                         "n.spice");
    REQUIRE(found.size() == 2);
    CHECK(found[0].name == "a");
    CHECK(found[0].ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    CHECK(found[0].line == 2);
    CHECK(found[1].ports == std::vector<std::string>{"P", "VDD", "VSS"});
    CHECK(found[1].line == 9);
    CHECK(parse_subcircuits("* nothing\n", "n.spice").empty());

    const auto mutex = amber::spice::read_subcircuit(source("cells/mutex2_fc.spice"), "mutex2_fc");
    CHECK(mutex.ports == std::vector<std::string>{"R0", "R1", "G0", "G1", "VDD", "VSS"});
}

TEST_CASE("netlist: a byte that is not text names its line and column", "[netlist]") {
    CHECK(failure(".subckt a A\nX0 A\x01 B\n.ends\n") == "n.spice:2: byte 0x01 at column 5 is not text");
    CHECK(failure(std::string(".subckt a A\n", 12) + std::string("\0B\n", 3) + ".ends\n") ==
          "n.spice:2: byte 0x00 at column 1 is not text");
    CHECK(failure("* \xff\xfe comment\n.subckt a A\n.ends\n") == "n.spice:1: byte 0xff at column 3 is not text");
    CHECK(failure(".subckt a A\n.ends\n\x7f\n") == "n.spice:3: byte 0x7f at column 1 is not text");
    CHECK(parse_subcircuits(".subckt a A\tB~ \r\n.ends\r\n", "n.spice")[0].ports == std::vector<std::string>{"A", "B~"});
}

TEST_CASE("netlist: a garbled subcircuit names its line", "[netlist]") {
    CHECK(failure(".subckt a A\nX0 A B\n") == "n.spice:1: .subckt a has no .ends");
    CHECK(failure(".subckt a A\n.subckt b B\n.ends\n.ends\n") == "n.spice:2: .subckt inside a from line 1");
    CHECK(failure(".subckt a A\n.ends\n.subckt a A\n.ends\n") == "n.spice:3: .subckt a is given twice, first on line 1");
    CHECK(failure(".subckt a A B\n+ A\n.ends\n") == "n.spice:1: .subckt a has the port A twice");
    CHECK(failure(".subckt\n.ends\n") == "n.spice:1: .subckt without a name");
    CHECK(failure(".ends\n") == "n.spice:1: .ends without a .subckt");
    CHECK(failure(".subckt a A\n.ends b\n") == "n.spice:2: .ends b does not close .subckt a from line 1");
    CHECK(failure("+ A\n") == "n.spice:1: a '+' line with nothing before it");
}

TEST_CASE("netlist: a missing file or subcircuit", "[netlist]") {
    const auto read_failure = [](const std::string& path, const std::string& name) {
        return amber::testing::message_of<NetlistError>([&] { amber::spice::read_subcircuit(path, name); });
    };
    CHECK(mentions(read_failure(case_file("tie_op.cir"), "inv_x1"), "tie_op.cir has no subcircuit inv_x1"));
    CHECK(mentions(read_failure(case_file("absent.spice"), "inv_x1"), "absent.spice does not exist"));
    CHECK(mentions(read_failure(case_file(""), "inv_x1"), "is not a regular file"));
}
