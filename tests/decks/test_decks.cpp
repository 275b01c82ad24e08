#include "char/characterise.h"
#include "common/config.h"
#include "common/error.h"
#include "common/files.h"
#include "common/grid.h"
#include "liberty/kit.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "verify/table.h"
#include "verify/paths.h"
#include "verify/unseen.h"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <fmt/format.h>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinRel;

namespace {

const std::string root = JUSTA_SOURCE_DIR;

// One folder a test process, so that two builds on one machine never share a run folder. It is kept
// after the run for its decks and logs.
std::string scratch(const std::string &name) {
    static const std::filesystem::path process_folder = [] {
        std::string pattern = (std::filesystem::temp_directory_path() / "justa-deck-XXXXXX").string();
        if (::mkdtemp(pattern.data()) == nullptr)
            throw std::runtime_error("mkdtemp failed for the deck tests' scratch folder");
        return std::filesystem::path(pattern);
    }();
    auto folder = process_folder / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

struct Kit {
    CornerFile corners;
    LibGroup library;
    Setup setup;
};

const Kit &kit() {
    static Kit loaded = [] {
        Kit made;
        made.corners = read_corners(root + "/corners/corners.toml");
        std::string liberty = expand_path(made.corners.kit.liberty);
        made.library = read_liberty(liberty);
        made.setup.root = root;
        made.setup.kit = made.corners.kit;
        made.setup.reltol = made.corners.reltol;
        made.setup.thresholds = read_header(made.library, liberty).thresholds;
        return made;
    }();
    return loaded;
}

// The kit cell with every gate-series source at 0 V, as the age-zero corners write it
std::string fresh_netlist(const Subckt &fresh, const std::string &folder) {
    std::map<std::string, double> zero;
    for (auto &device : fresh.devices)
        zero[device.name] = 0.0;
    std::string netlist = folder + "/cell.sp";
    write_atomic(netlist, write_aged(fresh, zero, "fresh"));
    return netlist;
}

}  // namespace

// GATE-SERIES SOURCES
// An aged device must carry exactly the current of the plain device with its gate moved by dVth.
TEST_CASE("aged device current equals the plain device with its gate moved", "[tools]") {
    const double nfet_shift = 0.05, pfet_shift = 0.08, nfet_gate = 1.2, pfet_gate = 0.6;
    Subckt pair = find_subckt(root + "/tests/cases/aged_pair.spice", "aged_pair");
    std::string folder = scratch("gate");
    write_atomic(folder + "/aged.sp", write_aged(pair, {{"XN", nfet_shift}, {"XP", pfet_shift}}, "aged pair"));

    std::string deck = fmt::format(R"deck(* gate-series source check
.lib "{0}" {1}
.include "{2}/aged.sp"
.temp 25
Vdd vdd 0 1.8
Vgn_aged gn_aged 0 {3}
Vgp_aged gp_aged 0 {8}
Vdn dn_aged 0 0.9
Vdp dp_aged 0 0.9
Xaged gn_aged dn_aged gp_aged dp_aged 0 vdd aged_pair
* the plain devices, each gate moved by dVth in the sense that raises |Vth|
Vgn gn 0 {4}
Vgp gp 0 {5}
Vpdn dn_plain 0 0.9
Vpdp dp_plain 0 0.9
XNplain dn_plain gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPplain dp_plain gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* and with the sense swapped
Vgn_wrong gn_wrong 0 {6}
Vgp_wrong gp_wrong 0 {7}
Vwdn dn_wrong 0 0.9
Vwdp dp_wrong 0 0.9
XNwrong dn_wrong gn_wrong 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPwrong dp_wrong gp_wrong vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
op
let nfet_aged = i(vdn)
let nfet_plain = i(vpdn)
let nfet_wrong = i(vwdn)
let pfet_aged = i(vdp)
let pfet_plain = i(vpdp)
let pfet_wrong = i(vwdp)
echo "justa current $&nfet_aged $&nfet_plain $&nfet_wrong $&pfet_aged $&pfet_plain $&pfet_wrong"
.endc
.end
)deck",
                                   expand_path(kit().corners.kit.models), kit().corners.kit.section, folder, nfet_gate,
                                   nfet_gate - nfet_shift, pfet_gate + pfet_shift, nfet_gate + nfet_shift,
                                   pfet_gate - pfet_shift, pfet_gate);
    auto run = run_deck(deck, folder, "gate");
    REQUIRE(run.records.size() == 1);
    auto &words = run.records[0];
    REQUIRE(words.size() == 7);
    std::vector<double> current;
    for (size_t k = 1; k < words.size(); ++k) {
        double value = 0;
        REQUIRE(parse_number(words[k], value));
        current.push_back(value);
    }
    CHECK(current[0] == Catch::Approx(current[1]).epsilon(1e-4));
    CHECK(current[3] == Catch::Approx(current[4]).epsilon(1e-4));
    CHECK(std::abs(current[0] / current[2] - 1) > 0.05);
    CHECK(std::abs(current[3] / current[5] - 1) > 0.05);
}

// TIME STEP
// At the slowest slew and heaviest load the step is 10 ps; it must agree with a 1 ps step.
TEST_CASE("slow-slew point at the chosen step agrees with a 1 ps step", "[tools]") {
    const std::string name = "sky130_fd_sc_hd__clkinv_8";
    const Corner &corner = kit().corners.corner("age0_298K_1v80");
    CellInfo cell = read_cell(kit().library, name, expand_path(kit().corners.kit.liberty));
    Subckt fresh = find_subckt(expand_path(kit().corners.kit.netlists), name);
    std::string folder = scratch("step");
    std::string netlist = fresh_netlist(fresh, folder);

    const Grid &grid = cell.grids.at({"Y", "A"});
    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    std::vector<Sweep> sweep = {{{arc.states[0].mask}, {grid.slew_ns.back() * 1e-9}, {grid.load_pf.back() * 1e-12}}};

    Setup chosen = kit().setup, fine = kit().setup;
    fine.step_cap_s = 1e-12;
    auto coarse_point = run_arc(chosen, corner, arc, netlist, fresh.ports, sweep, folder + "/chosen").at(0);
    auto fine_point = run_arc(fine, corner, arc, netlist, fresh.ports, sweep, folder + "/fine").at(0);

    CHECK(coarse_point.step_s == Catch::Approx(10e-12));
    CHECK(fine_point.step_s == Catch::Approx(1e-12));
    for (int edge = 0; edge < 2; ++edge) {
        CHECK(coarse_point.step_s <= 0.1 * coarse_point.edge[edge].slew_s);
        CHECK(coarse_point.edge[edge].delay_s == Catch::Approx(fine_point.edge[edge].delay_s).epsilon(0.005));
        CHECK(coarse_point.edge[edge].slew_s == Catch::Approx(fine_point.edge[edge].slew_s).epsilon(0.005));
    }
}

// MODEL SUBSET
// Characterisation loads only the kit models that the cell uses; a point must come out as with the
// whole section, which the gates' direct runs load.
TEST_CASE("a point on the cell's model subset equals the point on the whole section", "[tools]") {
    const std::string name = "sky130_fd_sc_hd__a221oi_1";
    const Corner &corner = kit().corners.corner("age0_298K_1v80");
    CellInfo cell = read_cell(kit().library, name, expand_path(kit().corners.kit.liberty));
    Subckt fresh = find_subckt(expand_path(kit().corners.kit.netlists), name);
    std::string folder = scratch("subset");
    std::string netlist = fresh_netlist(fresh, folder);

    ArcDeck arc{&cell, "Y", "A1", sensitising_states(cell, "Y", "A1")};
    std::vector<Sweep> sweep = {{{arc.states[0].mask}, {0.05e-9}, {0.005e-12}}};
    Setup whole = kit().setup;
    Setup cut = with_cell_models(whole, netlist);
    REQUIRE(cut.kit.models != whole.kit.models);
    auto whole_point = run_arc(whole, corner, arc, netlist, fresh.ports, sweep, folder + "/whole").at(0);
    auto cut_point = run_arc(cut, corner, arc, netlist, fresh.ports, sweep, folder + "/cut").at(0);
    for (int edge = 0; edge < 2; ++edge) {
        CHECK(cut_point.edge[edge].delay_s == Catch::Approx(whole_point.edge[edge].delay_s).epsilon(1e-6));
        CHECK(cut_point.edge[edge].slew_s == Catch::Approx(whole_point.edge[edge].slew_s).epsilon(1e-6));
        CHECK(cut_point.edge[edge].supply_c == Catch::Approx(whole_point.edge[edge].supply_c).epsilon(1e-3));
        CHECK(cut_point.edge[edge].input_c == Catch::Approx(whole_point.edge[edge].input_c).epsilon(1e-3));
    }
}

// PLANNED POINTS
// plan runs the decks that characterise runs first, so characterise must find them in the cache, and
// the points it plans must be the sum of the totals that characterise's pools print. mux2i_2 has two
// arcs of two side states, which are screened, and two of one, which are only probed.
TEST_CASE("the points planned for mux2i_2 are the points its characterisation runs", "[tools][plan]") {
    const std::string name = "sky130_fd_sc_hd__mux2i_2";
    const Corner &corner = kit().corners.corner("age0_298K_1v80");
    CellInfo cell = read_cell(kit().library, name, expand_path(kit().corners.kit.liberty));
    auto grids = read_grids(root + "/corners/grids/" + name + ".toml");
    Subckt fresh = find_subckt(expand_path(kit().corners.kit.netlists), name);
    std::string folder = scratch("plan");
    std::string netlist = fresh_netlist(fresh, folder);
    Setup setup = kit().setup;
    setup.cache = folder + "/cache";
    setup.jobs = 2;

    // The corners of each committed grid, with the slew at which pin capacitance is measured and the
    // middle load, to keep the test short. Screening runs at the corners, so it keeps the states that it
    // keeps on the whole grid.
    REQUIRE(grids.size() == 3);
    for (auto &[key, grid] : grids) {
        grid.slew_ns = {grid.slew_ns.front(), grid.slew_ns[capacitance_slew_index(grid.slew_ns)], grid.slew_ns.back()};
        grid.load_pf = {grid.load_pf.front(), grid.load_pf[grid.load_pf.size() / 2], grid.load_pf.back()};
    }
    const size_t grid_points = 9;

    auto plan = plan_cell(setup, corner, cell, grids, netlist, folder + "/plan");
    REQUIRE(plan.arcs.size() == 4);
    size_t screened = 0, every_state = 0, kept = 0;
    for (auto &arc : plan.arcs) {
        INFO(arc.name);
        CHECK(arc.kept >= 1);
        CHECK(arc.kept <= arc.states);
        if (arc.states >= 2)
            screened += arc.states;
        every_state += arc.states * grid_points;
        kept += arc.kept * grid_points;
    }
    CHECK(screened == 4);
    CHECK(plan.points.screen == 4 * screened);
    CHECK(plan.points.sweep == kept);
    CHECK(plan.points.sweep <= every_state);

    std::ostringstream progress;
    auto *saved = std::cerr.rdbuf(progress.rdbuf());
    try {
        characterise(setup, corner, cell, grids, netlist, folder + "/char");
    } catch (...) {
        std::cerr.rdbuf(saved);
        throw;
    }
    std::cerr.rdbuf(saved);

    // A pool prints "N of M points" as each deck ends; N restarts and M changes with the next pool
    std::istringstream lines(progress.str());
    std::string line;
    size_t total = 0, done = 0, planned = 0, probes = 0, screens = 0;
    bool any = false;
    while (std::getline(lines, line)) {
        INFO(line);
        auto of = line.find(" of "), end = line.find(" points");
        auto start = line.rfind(": ", of);
        if (of == std::string::npos || end == std::string::npos || start == std::string::npos)
            continue;
        size_t now = std::stoul(line.substr(start + 2, of - start - 2)), whole = std::stoul(line.substr(of + 4, end - of - 4));
        if (!any || whole != planned || now < done)
            total += whole;
        any = true;
        done = now;
        planned = whole;
        bool probe = line.find("_probe: ") != std::string::npos, screen = line.find("_screen: ") != std::string::npos;
        probes += probe;
        screens += screen;
        if (probe || screen)
            CHECK(line.find("(cached)") != std::string::npos);
    }
    CHECK(probes == 2);
    CHECK(screens == 2);
    CHECK(total > 0);
    CHECK(plan.points.total() == total);
}

// INTERPOLATION AGAINST OPENSTA
// make grids picks each edge's slowest aged corner from these entries, so they must be what a
// characterisation on the grid's four corners gives, for an arc of one state and for screened arcs
TEST_CASE("mux2i_2's corner entries are its tables on the grid's four corners", "[tools][grids]") {
    const std::string name = "sky130_fd_sc_hd__mux2i_2";
    const Corner &corner = kit().corners.corner("age0_298K_1v80");
    CellInfo cell = read_cell(kit().library, name, expand_path(kit().corners.kit.liberty));
    Subckt fresh = find_subckt(expand_path(kit().corners.kit.netlists), name);
    std::string folder = scratch("entries");
    std::string netlist = fresh_netlist(fresh, folder);
    Setup setup = kit().setup;
    setup.cache = folder + "/cache";
    setup.jobs = 2;

    auto entries = corner_entries(setup, corner, cell, cell.grids, netlist, folder + "/entries");
    // The four corners, and the slew at which pin capacitance is measured, which characterise needs
    auto corners = cell.grids;
    for (auto &[key, grid] : corners)
        grid = {{grid.slew_ns.front(), grid.slew_ns[capacitance_slew_index(grid.slew_ns)], grid.slew_ns.back()},
                {grid.load_pf.front(), grid.load_pf.back()}};
    auto whole = characterise(setup, corner, cell, corners, netlist, folder + "/char");

    REQUIRE(entries.arcs.size() == 4);
    REQUIRE(whole.arcs.size() == entries.arcs.size());
    for (size_t a = 0; a < whole.arcs.size(); ++a) {
        auto &mine = entries.arcs[a], &theirs = whole.arcs[a];
        INFO(mine.related << " " << mine.sense);
        CHECK(mine.related == theirs.related);
        CHECK(mine.sense == theirs.sense);
        for (auto [table, other] : {std::pair{&mine.cell_rise, &theirs.cell_rise}, {&mine.cell_fall, &theirs.cell_fall}}) {
            REQUIRE(table->index_1 == std::vector<double>{other->index_1.front(), other->index_1.back()});
            REQUIRE(table->index_2 == other->index_2);
            REQUIRE(table->index_1.size() == 2);
            REQUIRE(other->index_1.size() == 3);
            for (size_t i = 0; i < 2; ++i)
                for (size_t j = 0; j < 2; ++j)
                    CHECK_THAT(table->values[i][j], WithinRel(other->values[2 * i][j], 1e-3));
        }
    }
}

TEST_CASE("interpolation agrees with report_dcalc off the grid in the last interval", "[tools]") {
    const double slew = 0.37, load = 0.047;
    std::string folder = scratch("dcalc");
    std::string script = folder + "/dcalc.tcl";
    write_atomic(script, fmt::format("read_liberty {0}/tests/cases/interpolation.lib\nread_verilog {0}/tests/cases/interpolation.v\n"
                                     "link_design interpolation\nset_input_transition {1} [get_ports A]\n"
                                     "set_load {2} [get_ports Y]\nreport_dcalc -from [get_pins cell/A] -to [get_pins cell/Y] -digits 8\n",
                                     root, slew, load));
    std::string log = folder + "/dcalc.log";
    REQUIRE(std::system(("sta -no_init -exit " + script + " > " + log + " 2>&1").c_str()) == 0);

    // Delay tables come first for each edge: rise from A falling, then fall from A rising
    std::vector<double> delays;
    for (auto &line : split_lines(read_text(log))) {
        REQUIRE_FALSE(starts_with(trim(line), "Error"));
        REQUIRE_FALSE(starts_with(trim(line), "Warning"));
        auto words = split_words(line);
        double value = 0;
        if (words.size() == 4 && words[0] == "Table" && words[1] == "value" && parse_number(words[3], value))
            delays.push_back(value);
    }
    REQUIRE(delays.size() == 4);

    auto library = read_liberty(root + "/tests/cases/interpolation.lib");
    auto timing = library.named("cell", "interp_inv")->named("pin", "Y")->first("timing");
    double fall = interpolate(table_of(*timing->first("cell_fall"), "cell_fall"), slew, load);
    double rise = interpolate(table_of(*timing->first("cell_rise"), "cell_rise"), slew, load);
    CHECK(delays[0] == Catch::Approx(fall).epsilon(1e-5));
    CHECK(delays[2] == Catch::Approx(rise).epsilon(1e-5));
}

// DERATE BY INPUT EDGE
// OpenSTA applies set_timing_derate -rise and -fall by the edge at an arc's input pin, so the derate SDC
// writes one class per cell and input edge. Two inverters in a chain, with rise and fall factors that
// differ by a factor of 2, show which stage each factor reaches.
TEST_CASE("a derate by input edge reaches the stage whose input takes that edge", "[tools][derate]") {
    std::string folder = scratch("derate_edges");
    std::string liberty = root + "/lib/justa_age0_298K_1v80.lib";
    std::string cells = "[get_lib_cells {justa_age0_298K_1v80/sky130_fd_sc_hd__clkinv_8}]";
    std::string sdc = folder + "/edges.sdc";
    write_atomic(sdc, "set_timing_derate -cell_delay -late -rise 2.0 " + cells + "\n" +
                          "set_timing_derate -cell_delay -late -fall 1.0 " + cells + "\n" +
                          "set_timing_derate -cell_delay -early -rise 1.0 " + cells + "\n" +
                          "set_timing_derate -cell_delay -early -fall 0.5 " + cells + "\n");
    PathSpec chain;
    chain.name = "two_clkinv8";
    chain.from = "IN";
    chain.to = "OUT";
    chain.inputs = {"IN"};
    chain.edges = {"rise", "fall"};
    chain.slew_ns = 0.15;
    chain.load_pf = 0.03;
    chain.instances = {{"first", "sky130_fd_sc_hd__clkinv_8", {{"A", "IN"}, {"Y", "middle"}}, {}},
                       {"second", "sky130_fd_sc_hd__clkinv_8", {{"A", "middle"}, {"Y", "OUT"}}, {}}};

    auto stages = [](const PathDelays &delays, bool rise) {
        double first = rise ? delays.stages[0].rise_ns : delays.stages[0].fall_ns;
        double out = rise ? delays.stages[1].rise_ns : delays.stages[1].fall_ns;
        return std::pair{first, out - first};
    };
    auto plain_late = sta_path(root, chain, liberty, folder, {"", false, "plain_late"});
    auto plain_early = sta_path(root, chain, liberty, folder, {"", true, "plain_early"});
    auto late = sta_path(root, chain, liberty, folder, {sdc, false, "late"});
    auto early = sta_path(root, chain, liberty, folder, {sdc, true, "early"});

    // IN rising: first's A rises, second's A falls
    auto [plain_first_r, plain_second_r] = stages(plain_late, true);
    auto [late_first_r, late_second_r] = stages(late, true);
    CHECK_THAT(late_first_r, WithinRel(2 * plain_first_r, 1e-4));
    CHECK_THAT(late_second_r, WithinRel(plain_second_r, 1e-4));
    // IN falling: first's A falls, second's A rises
    auto [plain_first_f, plain_second_f] = stages(plain_late, false);
    auto [late_first_f, late_second_f] = stages(late, false);
    CHECK_THAT(late_first_f, WithinRel(plain_first_f, 1e-4));
    CHECK_THAT(late_second_f, WithinRel(2 * plain_second_f, 1e-4));
    // The early factors: 0.5 on a falling input
    auto [early_plain_first_r, early_plain_second_r] = stages(plain_early, true);
    auto [early_first_r, early_second_r] = stages(early, true);
    CHECK_THAT(early_first_r, WithinRel(early_plain_first_r, 1e-4));
    CHECK_THAT(early_second_r, WithinRel(0.5 * early_plain_second_r, 1e-4));
}

// SETTLED EDGES
// A deck of the test's own: one edge of the related pin from the DC operating point, 0.5 ps steps
namespace {

double settled_delay_s(const std::string &netlist, const std::string &cell, const std::vector<std::string> &ports,
                       const Corner &corner, const std::string &related,
                       bool related_rises, const std::map<std::string, bool> &high, const std::string &output,
                       double slew_s, double load_f, const std::string &folder) {
    double vdd = corner.vdd, ramp = slew_s / 0.6, lead = 100e-12;
    std::string nodes, sources;
    for (auto &port : ports) {
        std::string name = lower(port);
        if (name == "vpwr" || name == "vpb")
            nodes += " vdd";
        else if (name == "vgnd" || name == "vnb")
            nodes += " 0";
        else
            nodes += " " + name;
        if (port == related)
            sources += fmt::format("Vin {0} 0 pwl(0 {1} {2} {1} {3} {4})\n", name, related_rises ? 0.0 : vdd, lead,
                                   lead + ramp, related_rises ? vdd : 0.0);
        else if (high.count(port))
            sources += fmt::format("V{0} {0} 0 {1}\n", name, high.at(port) ? vdd : 0.0);
    }
    std::string deck = fmt::format(R"deck(* settled edge of {0}
.lib "{1}" {2}
.include "{3}"
.temp {4}
.option reltol=1e-4
Vdd vdd 0 {5}
{6}Cload {7} 0 {8}
Xcell{9} {0}
.control
tran 0.5p 3n 0 0.5p
meas tran tin when v({10})={11} cross=1
meas tran tout when v({7})={11} cross=1
let delay = tout - tin
echo "justa settled $&delay"
.endc
.end
)deck",
                                   cell, expand_path(kit().corners.kit.models), kit().corners.kit.section,
                                   std::filesystem::absolute(netlist).string(), corner.temperature_c(), vdd, sources,
                                   lower(output), load_f, nodes, lower(related), vdd / 2);
    auto run = run_deck(deck, folder, "settled");
    REQUIRE(run.records.size() == 1);
    REQUIRE(run.records[0].size() == 2);
    double delay = 0;
    REQUIRE(parse_number(run.records[0][1], delay));
    return delay;
}

}  // namespace

// The aged addrsel5 built by make: node X sat at 0.11 V when S4 fell after a rise in the same transient
TEST_CASE("written addrsel5 S4 cell_fall agrees with a settled edge", "[tools][settled]") {
    const std::string name = "justa_sc__addrsel5_1", corner_name = "age1e8_worst_398K_1v62";
    std::string liberty = root + "/build/lib/" + corner_name + "/cells/" + name + ".lib";
    std::string netlist = root + "/build/netlist/" + corner_name + "/" + name + ".sp";
    REQUIRE(std::filesystem::exists(liberty));
    REQUIRE(std::filesystem::exists(netlist));
    const Corner &corner = kit().corners.corner(corner_name);
    auto ports = subckt_ports(netlist, name);

    auto library = read_cell_liberty(liberty);
    auto timing = library.named("cell", name)->named("pin", "WL")->all("timing");
    const LibGroup *from_s4 = nullptr;
    for (auto group : timing)
        if (unquoted(group->simple("related_pin")) == "S4")
            from_s4 = group;
    REQUIRE(from_s4);
    Table cell_fall = table_of(*from_s4->first("cell_fall"), liberty);
    REQUIRE(cell_fall.index_1[0] == Catch::Approx(0.01));

    std::map<std::string, bool> high{{"S0", true}, {"S1", true}, {"S2", true}, {"S3", true}};
    for (size_t j : {0, 1}) {
        double load_pf = cell_fall.index_2[j];
        INFO("load " << load_pf << " pF");
        double settled = settled_delay_s(netlist, name, ports, corner, "S4", false, high, "WL", 10e-12, load_pf * 1e-12,
                                         scratch("settled_addrsel5_" + std::to_string(j)));
        CHECK(cell_fall.values[0][j] == Catch::Approx(settled * 1e9).epsilon(0.005));
    }
}

// nor4b_2 has no library at age0_398K_1v62, so the characteriser's own point stands in for its table
TEST_CASE("nor4b_2 A falling agrees with a settled edge", "[tools][settled]") {
    const std::string name = "sky130_fd_sc_hd__nor4b_2";
    const Corner &corner = kit().corners.corner("age0_398K_1v62");
    CellInfo cell = read_cell(kit().library, name, expand_path(kit().corners.kit.liberty));
    Subckt fresh = find_subckt(expand_path(kit().corners.kit.netlists), name);
    std::string folder = scratch("settled_nor4b");
    std::string netlist = fresh_netlist(fresh, folder);

    ArcDeck arc{&cell, "Y", "A", sensitising_states(cell, "Y", "A")};
    REQUIRE(arc.states.size() == 1);
    REQUIRE(arc.states[0].levels == std::map<std::string, bool>{{"B", false}, {"C", false}, {"D_N", true}});
    auto point = run_arc(kit().setup, corner, arc, netlist, fresh.ports, {{{arc.states[0].mask}, {10e-12}, {1e-15}}},
                         folder + "/char").at(0);

    double settled = settled_delay_s(netlist, name, fresh.ports, corner, "A", false, {{"B", false}, {"C", false}, {"D_N", true}}, "Y",
                                     10e-12, 1e-15, folder + "/own");
    CHECK(point.edge[1].delay_s == Catch::Approx(settled).epsilon(0.005));
}

// MAX CAPACITANCE
// At the written max_capacitance and the largest input slew, the slower output edge of the aged
// clkinv_8 must take max_transition, by a deck of the test's own
namespace {

// Aged clkinv_8 as make builds it for the deck tests
struct BuiltCell {
    std::string name = "sky130_fd_sc_hd__clkinv_8", liberty, netlist;
    const Corner *corner = nullptr;
    LibGroup library;
};

BuiltCell aged_clkinv8() {
    BuiltCell built;
    std::string corner_name = "age1e8_worst_398K_1v62";
    built.liberty = root + "/build/lib/" + corner_name + "/cells/" + built.name + ".lib";
    built.netlist = root + "/build/netlist/" + corner_name + "/" + built.name + ".sp";
    REQUIRE(std::filesystem::exists(built.liberty));
    built.corner = &kit().corners.corner(corner_name);
    built.library = read_cell_liberty(built.liberty);
    return built;
}

}  // namespace

TEST_CASE("aged clkinv_8 at its max_capacitance reaches max_transition", "[tools][max-capacitance]") {
    auto built = aged_clkinv8();
    const std::string &name = built.name, &netlist = built.netlist;
    const Corner &corner = *built.corner;
    auto cell = built.library.named("cell", name);
    double load_pf = 0, limit_ns = 0;
    REQUIRE(parse_number(cell->named("pin", "Y")->simple("max_capacitance"), load_pf));
    REQUIRE(parse_number(cell->named("pin", "A")->simple("max_transition"), limit_ns));

    double vdd = corner.vdd, ramp = limit_ns * 1e-9 / 0.6, lead = 100e-12;
    std::string deck = fmt::format(R"deck(* clkinv_8 at its max_capacitance
.lib "{0}" {1}
.include "{2}"
.temp {3}
.option reltol=1e-4
.param rising=1
Vdd vdd 0 {4}
Vin a 0 pwl(0 '{4}*(1-rising)' {5} '{4}*(1-rising)' {6} '{4}*rising')
Cload y 0 {7}
Xcell a 0 0 vdd vdd y {8}
.control
foreach rising 1 0
  alterparam rising=$rising
  reset
  tran 2p 12n 0 2p
  meas tran low when v(y)={9} cross=1
  meas tran high when v(y)={10} cross=1
  let transition = abs(high - low)
  echo "justa transition $rising $&transition"
  destroy all
end
.endc
.end
)deck",
                                   expand_path(kit().corners.kit.models), kit().corners.kit.section,
                                   std::filesystem::absolute(netlist).string(), corner.temperature_c(), vdd, lead, lead + ramp,
                                   load_pf * 1e-12, name, 0.2 * vdd, 0.8 * vdd);
    auto run = run_deck(deck, scratch("max_capacitance"), "max_capacitance");
    REQUIRE(run.records.size() == 2);
    double slowest = 0;
    for (auto &record : run.records) {
        double value = 0;
        REQUIRE(record.size() == 3);
        REQUIRE(parse_number(record[2], value));
        slowest = std::max(slowest, value * 1e9);
    }
    INFO("max_capacitance " << load_pf << " pF, slower output transition " << slowest << " ns");
    CHECK(slowest == Catch::Approx(limit_ns).epsilon(0.05));
}

// CAPACITANCE RANGE
// The written range of aged clkinv_8 A against the charge up to A's 50% crossing at the four corner
// entries of its grid, by a deck of the test's own. The least lies at the fastest slew and the largest
// at the slowest, both at the lightest load, where the output swings furthest before A's crossing.
TEST_CASE("aged clkinv_8 A's capacitance range is the largest charge at its grid's corner entries", "[tools][capacitance-range]") {
    auto built = aged_clkinv8();
    const std::string &name = built.name, &netlist = built.netlist;
    const Corner &corner = *built.corner;
    auto cell = built.library.named("cell", name);
    auto pin = cell->named("pin", "A");
    REQUIRE(pin);
    Table grid = table_of(*cell->named("pin", "Y")->first("timing")->first("cell_rise"), built.liberty);

    double vdd = corner.vdd, lead = 100e-12;
    std::vector<std::array<double, 2>> corners = {{grid.index_1.front(), grid.index_2.front()},
                                                  {grid.index_1.front(), grid.index_2.back()},
                                                  {grid.index_1.back(), grid.index_2.front()},
                                                  {grid.index_1.back(), grid.index_2.back()}};
    std::string runs;
    for (auto [slew_ns, load_pf] : corners)
        for (int rising : {1, 0}) {
            double ramp = slew_ns * 1e-9 / 0.6, step = std::min(1e-12, ramp / 50);
            double before = vdd * (1 - rising), after = vdd * rising;
            runs += fmt::format("alter @vin[pwl] = [ 0 {0:g} {1:g} {0:g} {2:g} {3:g} ]\nalter cload {4:g}\n"
                                "tran {5:g} {6:g} 0 {5:g}\nmeas tran half when v(a)={7:g} cross=1\n"
                                "meas tran charge integ i(vin) from={1:g} to=half\n"
                                "echo \"justa charge {8} {9:g} {10:g} $&charge\"\ndestroy all\n",
                                before, lead, lead + ramp, after, load_pf * 1e-12, step, lead + ramp + 10e-12, vdd / 2, rising,
                                slew_ns, load_pf);
        }
    std::string deck = fmt::format(R"deck(* clkinv_8 A charge up to its 50% crossing
.lib "{0}" {1}
.include "{2}"
.temp {3}
.option reltol=1e-4
Vdd vdd 0 {4}
Vin a 0 pwl(0 0 {5} 0 '{5}+1e-10' {4})
Cload y 0 1e-15
Xcell a 0 0 vdd vdd y {6}
.control
set num_threads=1
{7}.endc
.end
)deck",
                                   expand_path(kit().corners.kit.models), kit().corners.kit.section,
                                   std::filesystem::absolute(netlist).string(), corner.temperature_c(), vdd, lead, name, runs);
    auto run = run_deck(deck, scratch("capacitance_range"), "capacitance_range");
    REQUIRE(run.records.size() == 2 * corners.size());

    // largest of each edge, fF
    std::array<double, 2> found{0, 0};
    for (auto &record : run.records) {
        REQUIRE(record.size() == 5);
        double charge = 0;
        REQUIRE(parse_number(record[4], charge));
        bool rising = record[1] == "1";
        double ff = (rising ? -charge : charge) / (vdd / 2) * 1e15;
        INFO((rising ? "rise" : "fall") << " at " << record[2] << " ns, " << record[3] << " pF: " << ff << " fF");
        CHECK(ff > 0);
        auto &largest = found[rising ? 0 : 1];
        largest = std::max(largest, ff);
    }

    // Both ends are the largest, which early analysis loads as well as late
    for (auto [attribute, edge] : {std::pair{"rise_capacitance_range", 0}, std::pair{"fall_capacitance_range", 1}}) {
        auto written = pin->attribute(attribute);
        REQUIRE(written);
        REQUIRE(written->values.size() == 2);
        double early = 0, late = 0;
        REQUIRE(parse_number(written->values[0], early));
        REQUIRE(parse_number(written->values[1], late));
        INFO(attribute << ": written " << early * 1e3 << " and " << late * 1e3 << " fF, deck " << found[edge] << " fF");
        CHECK(early * 1e3 == Catch::Approx(found[edge]).epsilon(0.005));
        CHECK(late * 1e3 == Catch::Approx(found[edge]).epsilon(0.005));
    }
}

// SENSING
// A read 0 must pull OUT low and leave OUTB high. The unbalanced copy decides for MdownBar whatever the
// bitlines say, and its deck must fail instead of giving a delay.
namespace {

CellInfo salatch() {
    CellFile cells = read_cells(root + "/cells/cells.toml");
    const CellSource &source = cells.cell("justa_sc__salatch_1");
    CellInfo cell = read_cell(read_liberty(root + "/" + source.definition), source.name, source.definition);
    cell.levels = source.levels;
    cell.legal = source.legal;
    cell.grids[{"OUT", "SAE"}] = Grid{{0.01, 1.5}, {0.0005, 0.13}};
    return cell;
}

std::vector<PointMeasure> read_zero(const CellInfo &cell, const std::string &spice, const std::string &name) {
    const Corner &corner = kit().corners.corner("age0_298K_1v80");
    Subckt fresh = find_subckt(spice, cell.name);
    std::string folder = scratch(name);
    std::string netlist = fresh_netlist(fresh, folder);
    ArcInfo info{"OUT", "SAE", "", "rising_edge"};
    ArcDeck arc{&cell, "OUT", "SAE", arc_states(cell, info), true};
    return run_arc(kit().setup, corner, arc, netlist, fresh.ports, {{{arc.states.at(0).mask}, {50e-12}, {5e-15}}},
                   folder + "/char");
}

}  // namespace

TEST_CASE("a read 0 resolves in the sense amplifier", "[tools][sensing]") {
    CellInfo cell = salatch();
    auto points = read_zero(cell, root + "/cells/justa_sc__salatch_1.spice", "salatch");
    REQUIRE(points.size() == 1);
    CHECK(points[0].edge[0].end_v < 0.1 * 1.8);
    REQUIRE(points[0].edge[0].others_v.size() == 1);
    CHECK(points[0].edge[0].others_v[0] > 0.9 * 1.8);
    CHECK(points[0].edge[0].delay_s > 0);
}

TEST_CASE("a flipped read fails the point", "[tools][sensing]") {
    CellInfo cell = salatch();
    // OUT never falls, so the drive probe's first measure, OUT falling after SAE rises, fails
    auto points = read_zero(cell, root + "/cells/justa_sc__salatch_1.spice", "salatch_balanced");
    CHECK(points.size() == 1);
    CHECK_THROWS_MATCHES(read_zero(cell, root + "/tests/cases/salatch_unbalanced.spice", "salatch_unbalanced"), RunError,
                         MessageMatches(ContainsSubstring("ngspice exited with code 1, first at: meas tran probe_up_lo when v(out)=")));
}

// The aged latch at 398 K and 1.62 V must still resolve every read from 100 mV down to 5 mV at the largest
// load of its grid and the slowest enable, with the load on OUT alone, by a deck of the test's own
TEST_CASE("the aged latch resolves 100 mV to 5 mV at its largest load", "[tools][sensing]") {
    const std::string name = "justa_sc__salatch_1", corner_name = "age1e8_worst_398K_1v62";
    const Corner &corner = kit().corners.corner(corner_name);
    std::string netlist = root + "/build/netlist/" + corner_name + "/" + name + ".sp";
    REQUIRE(std::filesystem::exists(netlist));
    auto grids = read_grids(root + "/corners/grids/" + name + ".toml");
    double load_f = grids.at({"OUT", "SAE"}).load_pf.back() * 1e-12, slew_s = grids.at({"OUT", "SAE"}).slew_ns.back() * 1e-9;
    double ramp_s = kit().setup.thresholds.ramp_s(slew_s), vdd = corner.vdd;

    std::string instance = "Xdut";
    for (auto &port : subckt_ports(netlist, name))
        instance += " " + std::string(port == "VPWR" || port == "VPB" ? "vpwr" : port == "VGND" || port == "VNB" ? "0" : lower(port));
    std::string deck = fmt::format(R"deck(* aged sense amplifier against shrinking reads
.lib "{0}" {1}
.include "{2}"
.temp {3:g}
.option reltol=1e-4
.param vdd={4:g} low=0 high=0
Vvpwr vpwr 0 'vdd'
Vbl bl 0 'vdd-low'
Vblb blb 0 'vdd-high'
Vsae sae 0 pwl(0 0 100p 0 {5:g} 'vdd')
Cout out 0 {6:g}
{7} justa_sc__salatch_1
.control
set num_threads=1
foreach read 0 1
  foreach dv 0.1 0.05 0.02 0.01 0.005
    if $read = 0
      alterparam low=$dv
      alterparam high=0
    else
      alterparam low=0
      alterparam high=$dv
    end
    reset
    tran 2p {8:g}
    meas tran out_end find v(out) at={8:g}
    meas tran outb_end find v(outb) at={8:g}
    echo "justa margin $read $dv $&out_end $&outb_end"
    destroy all
  end
end
.endc
.end
)deck",
                                   expand_path(kit().corners.kit.models), kit().corners.kit.section, netlist, corner.temperature_c(),
                                   vdd, 100e-12 + ramp_s, load_f, instance, 100e-12 + ramp_s + 10e-9);
    std::string folder = scratch("sense_margin");
    auto run = run_deck(deck, folder, "margin");

    std::map<int, double> smallest{{0, 1.0}, {1, 1.0}};
    size_t found = 0;
    for (auto &record : run.records) {
        if (record.size() != 5 || record[0] != "margin")
            continue;
        ++found;
        int read = std::stoi(record[1]);
        double dv = std::stod(record[2]), out = std::stod(record[3]), outb = std::stod(record[4]);
        bool resolved = read == 0 ? (out < 0.1 * vdd && outb > 0.9 * vdd) : (outb < 0.1 * vdd && out > 0.9 * vdd);
        INFO(fmt::format("read {} of {:g} mV: OUT {:.3f} V, OUTB {:.3f} V", read, dv * 1e3, out, outb));
        CHECK(resolved);
        if (resolved)
            smallest[read] = std::min(smallest[read], dv);
    }
    REQUIRE(found == 10);
    WARN(fmt::format("aged latch at {}, {:g} pF on OUT, {:g} ns enable: smallest read resolved {:g} mV (read 0), {:g} mV (read 1)",
                     corner_name, load_f * 1e12, slew_s * 1e9, smallest[0] * 1e3, smallest[1] * 1e3));
}
