// Unit tests of the wire study's and the crossings' tables (tools/wires/wires.cpp): known margins
// and moves from two runs, the worst value and the worst move picked in both orders, and inputs
// that must fail (a missing or garbled values.csv or status, a row missing from one run, a line or
// a where that doesn't read, a run at the wrong point, a cell that no bench covers).
#include <filesystem>
#include <string>
#include <vector>

#include "rannoch/text.hpp"
#include "unit.hpp"
#include "wires.hpp"

using namespace rannoch::wires;
namespace fs = std::filesystem;

namespace {

// A small limits file in the signoff files' form: two corners, rows of two benches (one row with
// both limits, one without any, one held at tt only), and a bench with no corners.
const char* kLimits = R"toml(# test limits
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rfac = 1.0, cfac = 1.0, cwl = 0.15e-15, cwx = 1.0e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rfac = 1.15, cfac = 1.10, cwl = 0.15e-15, cwx = 1.0e-15 }

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 4.8
unit = "GHz"
about = "Highest frequency (transistors)"

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 3.0
unit = "GHz"
about = "Lowest frequency (transistors)"

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 48
max = 52
unit = "%"
about = "Duty after trim, worst seed (transistors)"

[[spec]]
name = "duty_raw"
figure = "dcc.raw_pct"
stretch = true
unit = "%"
about = "Duty before trim (transistors; printed, not judged)"

[[spec]]
name = "bw"
figure = "dcc.bw_mhz"
max = 16
unit = "MHz"
corners = ["tt"]
reason = "test"
about = "Bandwidth (model)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Failed checks"
)toml";

const char* kConfig = R"toml(include = "limits.toml"
[library]
cells = ["vco", "bias",
         "outbuf", "dutydet"]  # over two lines

[[bench]]
name = "osc"
command = "build/bin/rbench osc"
cell = ["vco", "bias"]
minutes = 15

[[bench]]
name = "dcc"
command = "build/bin/rbench dcc"
cell = ["vco", "outbuf", "dutydet"]
as_printed = ["raw_pct"]

[[bench]]
name = "logic"
command = "build/bin/rbench logic"
no_corners = "no transistor corner bears on it"

[[fault]]
name = "f"
patch = "x.patch"
fails = "spec:duty"
)toml";

std::string dir(const std::string& name) {
    fs::path p = unit::tmp() / name;
    fs::create_directories(p);
    return p.string();
}

void put(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    rannoch::meas::write_file(path, text);
}

struct Files {
    std::string root, limits, config;
};

Files files(const std::string& name) {
    Files f;
    f.root = dir(name);
    f.limits = f.root + "/limits.toml";
    f.config = f.root + "/config.toml";
    put(f.limits, kLimits);
    put(f.config, kConfig);
    return f;
}

const std::string kHeader = "row,where,value,unit,netlist\n";
const std::string kOk = "exit 0 wall 12.5 user 10.0 sys 0.5\n";

// A run's folder as make wires leaves it: FOLDER/spec/values.csv and FOLDER.status.
void run_folder(const std::string& folder, const std::string& csv, const std::string& status = kOk) {
    put(folder + "/spec/values.csv", csv);
    put(folder + ".status", status);
}

const Point kTT{"tt", {}};
const Point kTT2{"tt", {{"cwl", 3e-16}, {"cwx", 2e-15}}};

}  // namespace

UNIT_CASE(wires_known_margins_and_move) {
    const Files f = files("known");
    const Limits lim = read_limits(f.limits);
    const Config cfg = read_config(f.config);
    // osc at tt: fmax 5.0 -> 4.9 GHz (margin 0.2 -> 0.1 above 4.8), fmin 2.7 -> 2.85 (0.3 -> 0.15
    // below 3.0)
    run_folder(f.root + "/s/osc-tt", kHeader + "range_high,tt,5.0,GHz,schematic\nrange_low,tt,2.7,GHz,schematic\n");
    run_folder(f.root + "/d/osc-tt", kHeader + "range_high,tt cwl=3e-16 cwx=2e-15,4.9,GHz,schematic\n"
                                               "range_low,tt cwl=3e-16 cwx=2e-15,2.85,GHz,schematic\n",
               "Command exited with non-zero status 1\nexit 1 wall 20 user 18.25 sys 0.75\n");
    std::vector<Run> s{read_run(f.root + "/s/osc-tt", "osc-tt", "osc", kTT, lim)};
    std::vector<Run> d{read_run(f.root + "/d/osc-tt", "osc-tt", "osc", kTT2, lim)};
    CHECK(d[0].status.exit == "1");
    CHECK_NEAR(d[0].status.wall_s, 20, 1e-12);
    CHECK_NEAR(d[0].status.core_s, 19, 1e-12);  // user + sys
    const WireStudy w = wire_study(lim, cfg, {"osc"}, {"tt"}, s, d);
    CHECK(w.ok());
    CHECK(w.lines.size() == 2);
    const WireLine& hi = w.lines[0];
    const WireLine& lo = w.lines[1];
    CHECK(hi.row->name == "range_high" && lo.row->name == "range_low");
    CHECK_NEAR(hi.m_single->value, 0.2, 1e-12);
    CHECK_NEAR(hi.m_doubled->value, 0.1, 1e-12);
    CHECK_NEAR(*hi.m_single->share, 0.2 / 4.8, 1e-12);
    CHECK_NEAR(*hi.move, -0.1, 1e-12);
    CHECK_NEAR(*hi.move_share, -0.1 / 4.8, 1e-12);
    CHECK_NEAR(lo.m_single->value, 0.3, 1e-12);  // a max row's margin is max - value
    CHECK_NEAR(*lo.move, -0.15, 1e-12);
    CHECK_NEAR(*lo.move_share, -0.05, 1e-12);
    // the worst move first: range_low's -5 % before range_high's -2.08 %
    CHECK(w.worst_moves.size() == 2 && w.worst_moves[0] == &lo);
    // rows of benches outside the study are listed with their reason, the no-corner bench by its own
    bool logic = false;
    for (const auto& [row, why] : w.left_out)
        if (row->name == "logic_bench") logic = why.find("no corners and no wire load: no transistor corner") != std::string::npos;
    CHECK(logic);
    const std::string md = wires_markdown(w, Header{"t", "wirestab", "runs", "abc1234", "today"});
    CHECK(md.find("Generated file") != std::string::npos && md.find("abc1234") != std::string::npos);
    CHECK(md.find("| range_low | tt | schematic | -0.15 GHz (-5.00 % of the limit)") != std::string::npos);
    CHECK(md.find("fails with doubled loads") == std::string::npos);
}

UNIT_CASE(wires_doubled_failure_flagged_and_two_limits) {
    const Files f = files("flag");
    const Limits lim = read_limits(f.limits);
    const Config cfg = read_config(f.config);
    // dcc at tt: duty 50.5 -> 51.3 % (margin 1.5 -> 0.7 to 52), raw duty printed only, bw 15 -> 17
    // MHz (margin 1 -> -1 to 16: fails with doubled loads)
    run_folder(f.root + "/s/dcc-tt", kHeader + "duty,tt,50.5,%,schematic\nraw_pct_row,tt,1,%,schematic\n");
    CHECK_THROWS(read_run(f.root + "/s/dcc-tt", "dcc-tt", "dcc", kTT, lim));  // a row the limits file lacks
    run_folder(f.root + "/s/dcc-tt", kHeader + "duty,tt,50.5,%,schematic\nduty_raw,tt,44,%,schematic\n"
                                               "duty_raw,tt,57,%,schematic\nbw,tt,15,MHz,configured\n");
    run_folder(f.root + "/d/dcc-tt", kHeader + "duty,tt cwl=3e-16 cwx=2e-15,51.3,%,schematic\n"
                                               "duty_raw,tt cwl=3e-16 cwx=2e-15,45,%,schematic\n"
                                               "bw,tt cwl=3e-16 cwx=2e-15,17,MHz,configured\n");
    const WireStudy w = wire_study(lim, cfg, {"dcc"}, {"tt"}, {read_run(f.root + "/s/dcc-tt", "dcc-tt", "dcc", kTT, lim)},
                                   {read_run(f.root + "/d/dcc-tt", "dcc-tt", "dcc", kTT2, lim)});
    CHECK(w.ok());
    CHECK(w.lines.size() == 3);
    CHECK_NEAR(w.lines[0].m_single->value, 1.5, 1e-12);
    CHECK_NEAR(w.lines[0].m_single->bar, 52, 0);
    CHECK_NEAR(*w.lines[0].move, -0.8, 1e-12);
    CHECK(!w.lines[1].m_single && !w.lines[1].move);  // no limit: no margin
    CHECK_NEAR(w.lines[1].single.least, 44, 0);
    CHECK_NEAR(w.lines[1].single.greatest, 57, 0);
    CHECK_NEAR(w.lines[2].m_doubled->value, -1, 1e-12);
    CHECK(w.lines[2].row->source() == "model" && w.lines[0].row->source() == "schematic");
    const std::string md = wires_markdown(w, Header{"t", "wirestab", "runs", "abc1234", "today"});
    CHECK(md.find("**bw at tt**: 17 MHz against at most 16 MHz") != std::string::npos);
    CHECK(md.find("**fails with doubled loads**") != std::string::npos);
    // the worst move first: bw -12.5 % of 16 MHz before duty -1.54 % of 52 %
    CHECK(w.worst_moves.size() == 2 && w.worst_moves[0]->row->name == "bw");
}

UNIT_CASE(wires_worst_value_both_orders) {
    const Files f = files("worst");
    const Limits lim = read_limits(f.limits);
    const Row* lo = nullptr;
    const Row* hi = nullptr;
    for (const Row& r : lim.rows) {
        if (r.name == "range_low") lo = &r;
        if (r.name == "range_high") hi = &r;
    }
    for (int order = 0; order < 2; ++order) {
        const std::string a = order ? "2.9" : "2.2", b = order ? "2.2" : "2.9";
        const std::string c = order ? "5.3" : "4.95", e = order ? "4.95" : "5.3";
        run_folder(f.root + "/r" + std::to_string(order),
                   kHeader + "range_low,tt," + a + ",GHz,schematic\nrange_low,tt," + b + ",GHz,schematic\n" +
                       "range_high,tt," + c + ",GHz,schematic\nrange_high,tt," + e + ",GHz,schematic\n");
        const Run r = read_run(f.root + "/r" + std::to_string(order), "osc-tt", "osc", kTT, lim);
        const Figure fl = figure(*lo, r), fh = figure(*hi, r);
        CHECK(fl.count == 2 && fh.count == 2);
        CHECK_NEAR(fl.worst, 2.9, 0);   // a max row: the greatest value is the worst
        CHECK_NEAR(fh.worst, 4.95, 0);  // a min row: the least
    }
}

UNIT_CASE(wires_worst_move_both_orders) {
    const Files f = files("moves");
    const Limits lim = read_limits(f.limits);
    const Config cfg = read_config(f.config);
    // range_high's move -0.48 GHz (-10 %) against range_low's -0.09 GHz (-3 %), then swapped
    for (int order = 0; order < 2; ++order) {
        const std::string base = f.root + "/o" + std::to_string(order);
        const std::string hd = order ? "5.1" : "4.82", ld = order ? "2.1" : "2.09";
        run_folder(base + "/s/osc-tt", kHeader + "range_high,tt,5.3,GHz,schematic\nrange_low,tt,2.0,GHz,schematic\n");
        run_folder(base + "/d/osc-tt", kHeader + "range_high,tt cwl=3e-16 cwx=2e-15," + hd + ",GHz,schematic\n"
                                                 "range_low,tt cwl=3e-16 cwx=2e-15," + (order ? "2.3" : ld) + ",GHz,schematic\n");
        const WireStudy w = wire_study(lim, cfg, {"osc"}, {"tt"}, {read_run(base + "/s/osc-tt", "osc-tt", "osc", kTT, lim)},
                                       {read_run(base + "/d/osc-tt", "osc-tt", "osc", kTT2, lim)});
        CHECK(w.worst_moves.size() == 2);
        if (order == 0) {
            CHECK(w.worst_moves[0]->row->name == "range_high");
            CHECK_NEAR(*w.worst_moves[0]->move_share, -0.48 / 4.8, 1e-12);
        } else {
            CHECK(w.worst_moves[0]->row->name == "range_low");  // -0.3 GHz, -10 % of 3 GHz
            CHECK_NEAR(*w.worst_moves[0]->move_share, -0.1, 1e-12);
            CHECK_NEAR(*w.worst_moves[1]->move_share, -0.2 / 4.8, 1e-12);
        }
    }
}

UNIT_CASE(wires_missing_inputs_fail) {
    const Files f = files("missing");
    const Limits lim = read_limits(f.limits);
    const Config cfg = read_config(f.config);
    // the doubled run left no values.csv (its status says exit 2)
    run_folder(f.root + "/s/osc-tt", kHeader + "range_high,tt,5.0,GHz,schematic\nrange_low,tt,2.7,GHz,schematic\n");
    put(f.root + "/d/osc-tt.status", "Command exited with non-zero status 2\nexit 2 wall 3 user 1 sys 0\n");
    CHECK_THROWS(read_values(f.root + "/d/osc-tt/spec/values.csv"));
    const Run d = read_run(f.root + "/d/osc-tt", "osc-tt", "osc", kTT2, lim);
    CHECK(!d.have_values);
    WireStudy w = wire_study(lim, cfg, {"osc"}, {"tt"}, {read_run(f.root + "/s/osc-tt", "osc-tt", "osc", kTT, lim)}, {d});
    CHECK(!w.ok());
    CHECK(w.missing.size() == 2);
    CHECK(w.missing[0].find("left no values.csv (exit status 2)") != std::string::npos);
    CHECK(wires_markdown(w, Header{}).find("The study is incomplete: 2 figures") != std::string::npos);
    // a row missing from one run
    run_folder(f.root + "/d/osc-tt", kHeader + "range_high,tt cwl=3e-16 cwx=2e-15,4.9,GHz,schematic\n");
    w = wire_study(lim, cfg, {"osc"}, {"tt"}, {read_run(f.root + "/s/osc-tt", "osc-tt", "osc", kTT, lim)},
                   {read_run(f.root + "/d/osc-tt", "osc-tt", "osc", kTT2, lim)});
    CHECK(!w.ok() && w.missing.size() == 1 && w.missing[0].find("range_low at tt, doubled loads") == 0);
    // a run missing altogether, and a run's status missing
    CHECK_THROWS(wire_study(lim, cfg, {"osc"}, {"tt"}, {read_run(f.root + "/s/osc-tt", "osc-tt", "osc", kTT, lim)}, {}));
    fs::remove(f.root + "/s/osc-tt.status");
    CHECK_THROWS(read_run(f.root + "/s/osc-tt", "osc-tt", "osc", kTT, lim));
    // a study of a bench with no corners, or one the configuration lacks
    CHECK_THROWS(wire_study(lim, cfg, {"logic"}, {"tt"}, {}, {}));
    CHECK_THROWS(wire_study(lim, cfg, {"pll"}, {"tt"}, {}, {}));
}

UNIT_CASE(wires_garbled_inputs_fail) {
    const Files f = files("garbled");
    const Limits lim = read_limits(f.limits);
    const std::string csv = f.root + "/g/spec/values.csv";
    auto bad = [&](const std::string& text) {
        run_folder(f.root + "/g", text);
        bool threw = false;
        try {
            read_run(f.root + "/g", "osc-tt", "osc", kTT, lim);
        } catch (const Error&) {
            threw = true;
        }
        return threw;
    };
    CHECK(!bad(kHeader + "range_high,tt,5.0,GHz,schematic\n"));          // the good line reads
    CHECK(bad(""));                                                       // empty
    CHECK(bad("row,where,value\nrange_high,tt,5.0\n"));                  // not signoff's header
    CHECK(bad(kHeader + "range_high,tt,5.0,GHz\n"));                      // four fields
    CHECK(bad(kHeader + "range_high,tt,5.0 GHz,GHz,schematic\n"));        // a value that is no number
    CHECK(bad(kHeader + "range_high,tt,nan,GHz,schematic\n"));            // not finite
    CHECK(bad(kHeader + "range_high,tt,5.0,GHz,schematic\n\n"));          // an empty line
    CHECK(bad(kHeader + "range_high,tt sample,5.0,GHz,schematic\n"));     // a where word that isn't NAME=NUMBER
    CHECK(bad(kHeader + "range_high,ss,5.0,GHz,schematic\n"));            // another corner's run
    CHECK(bad(kHeader + "range_high,tt cwl=3e-16 cwx=2e-15,5.0,GHz,schematic\n"));  // the doubled run read as the single one
    CHECK(bad(kHeader + "range_high,tt,5.0,MHz,schematic\n"));            // another unit
    CHECK(bad(kHeader + "duty,tt,50,%,schematic\n"));                     // another bench's row
    CHECK(bad(kHeader + "range_high,tt,5.0,GHz,drawn\n"));                // an unknown netlist
    CHECK(bad(kHeader + "range_high,\"tt,5.0,GHz,schematic\n"));          // an open quote
    // a doubled run whose loads are not twice the corner's
    run_folder(f.root + "/h", kHeader + "range_high,tt cwl=3e-16 cwx=1e-15,5.0,GHz,schematic\n");
    CHECK_THROWS(read_run(f.root + "/h", "osc-tt", "osc", kTT2, lim));
    // statuses
    put(f.root + "/st1", "exit 0 wall 1 user 1\n");
    CHECK_THROWS(read_status(f.root + "/st1"));
    put(f.root + "/st2", "time: cannot run signoff\nexit 127 wall 0 user 0 sys 0\n");
    CHECK_THROWS(read_status(f.root + "/st2"));
    put(f.root + "/st3", "exit 0 wall 1 user 1 sys 0\nexit 0 wall 1 user 1 sys 0\n");
    CHECK_THROWS(read_status(f.root + "/st3"));
    CHECK_THROWS(read_status(f.root + "/none"));
    put(f.root + "/st4", "Command terminated by signal 9\nexit 0 wall 5 user 2 sys 1\n");
    CHECK(read_status(f.root + "/st4").exit == "signal 9");
    CHECK(!read_status(f.root + "/st4").ok());
}

UNIT_CASE(wires_signoff_files_read_strictly) {
    const Files f = files("toml");
    const Limits lim = read_limits(f.limits);
    CHECK(lim.corners.size() == 2);
    CHECK_NEAR(lim.corner("ss").params.at("cwl"), 0.15e-15, 1e-30);
    CHECK_NEAR(lim.corner("ss").vdd, 0.665, 0);
    CHECK(lim.rows.size() == 6 && lim.rows[2].min && lim.rows[2].max && lim.rows[3].stretch);
    CHECK(lim.rows[4].at("tt") && !lim.rows[4].at("ss"));
    CHECK(lim.rows[5].source() == "not stated in the row's about");
    const Config cfg = read_config(f.config);
    CHECK(cfg.cells.size() == 4 && cfg.cells[3] == "dutydet");  // an array over two lines
    CHECK(cfg.bench("dcc") && cfg.bench("dcc")->cells.size() == 3 && !cfg.bench("logic")->no_corners.empty());
    put(f.root + "/bad1.toml", std::string(kLimits) + "this is not toml\n");
    CHECK_THROWS(read_limits(f.root + "/bad1.toml"));
    put(f.root + "/bad2.toml", std::string(kLimits) + "[[spec]]\nname = \"x\"\nfigure = \"osc.x\"\nmax = 1 2\n");
    CHECK_THROWS(read_limits(f.root + "/bad2.toml"));
    put(f.root + "/bad3.toml", std::string(kLimits) + "[[spec]]\nname = \"x\"\nfigure = \"osc.x\"\nmax = 1\nsamples = 30\n");
    CHECK_THROWS(read_limits(f.root + "/bad3.toml"));  // a row form these tables do not read
    put(f.root + "/bad4.toml", std::string(kLimits) + "[[spec]]\nname = \"x\"\nfigure = \"oscx\"\nmax = 1\n");
    CHECK_THROWS(read_limits(f.root + "/bad4.toml"));
    CHECK_THROWS(read_limits(f.root + "/absent.toml"));
    CHECK_THROWS(read_config(f.root + "/absent.toml"));
}

UNIT_CASE(wires_crossings) {
    const Files f = files("cross");
    const Limits lim = read_limits(f.limits);
    const Config cfg = read_config(f.config);
    const Crossing cold = parse_crossing("ss-cold:ss:temp=-40");
    const Crossing hot = parse_crossing("ss-hot-low:ss:temp=125+vdd=0.63");
    CHECK(cold.name == "ss-cold" && cold.point.corner == "ss" && cold.point.changes.at("temp") == -40);
    CHECK(hot.point.changes.size() == 2 && hot.point.changes.at("vdd") == 0.63);
    CHECK_THROWS(parse_crossing("ss-cold:ss"));
    CHECK_THROWS(parse_crossing("ss-cold:ss:temp"));
    // signoff writes the changes in its own order and form: "ss temp=-40.0", "ss temp=125.0 vdd=0.63"
    run_folder(f.root + "/osc-ss-cold", kHeader + "range_high,ss temp=-40.0,4.7,GHz,schematic\nrange_low,ss temp=-40.0,2.5,GHz,schematic\n");
    run_folder(f.root + "/osc-ss-hot-low", kHeader + "range_high,ss temp=125.0 vdd=0.63,4.9,GHz,schematic\n"
                                                     "range_low,ss temp=125.0 vdd=0.63,2.4,GHz,schematic\n");
    // a crossing's run read as another crossing fails
    CHECK_THROWS(read_run(f.root + "/osc-ss-cold", "osc-ss-hot-low", "osc", hot.point, lim));
    std::vector<Run> runs{read_run(f.root + "/osc-ss-cold", "osc-ss-cold", "osc", cold.point, lim),
                          read_run(f.root + "/osc-ss-hot-low", "osc-ss-hot-low", "osc", hot.point, lim)};
    const CrossStudy c = cross_study(lim, cfg, {"osc"}, {cold, hot}, runs);
    // osc alone leaves outbuf and dutydet uncovered: the study fails
    CHECK(c.missing.empty() && !c.ok());
    CHECK(c.uncovered.size() == 2 && c.uncovered[0] == "outbuf" && c.uncovered[1] == "dutydet");
    CHECK(c.lines.size() == 2);
    CHECK_NEAR(c.lines[0].margins[0]->value, -0.1, 1e-12);  // range_high 4.7 at ss-cold: fails
    CHECK_NEAR(c.lines[0].margins[1]->value, 0.1, 1e-12);
    const std::string md = crossings_markdown(c, Header{"x", "wirestab", "runs", "abc1234", "today"});
    CHECK(md.find("4.7 GHz, **FAIL**") != std::string::npos);
    CHECK(md.find("4.9 GHz, pass") != std::string::npos);
    CHECK(md.find("| outbuf | **none of this run's benches** |") != std::string::npos);
    CHECK(md.find("1 figures outside their limits") != std::string::npos);
    // with dcc too every cell is covered; dcc's runs printed nothing: missing, and the study fails
    put(f.root + "/dcc-ss-cold.status", "exit 1 wall 1 user 1 sys 0\n");
    put(f.root + "/dcc-ss-hot-low.status", "exit 1 wall 1 user 1 sys 0\n");
    runs.push_back(read_run(f.root + "/dcc-ss-cold", "dcc-ss-cold", "dcc", cold.point, lim));
    runs.push_back(read_run(f.root + "/dcc-ss-hot-low", "dcc-ss-hot-low", "dcc", hot.point, lim));
    const CrossStudy c2 = cross_study(lim, cfg, {"osc", "dcc"}, {cold, hot}, runs);
    CHECK(c2.uncovered.empty() && !c2.ok());
    CHECK(c2.missing.size() == 4);  // duty and duty_raw at both; bw is held at tt only, not missing
}

// A whole signoff run split into the wire study's single-load runs: each bench and corner gets the
// lines of its own rows at that corner alone and the bench's printed wall and core time; a bench
// that printed no times (did not end), a garbled time or a missing command.log fail.
UNIT_CASE(wires_split_whole_run) {
    const Files f = files("wires_split");
    const Limits lim = read_limits(f.limits);
    const std::string run = f.root + "/whole";
    put(run + "/spec/values.csv", kHeader +
                                      "range_high,tt,5.7,GHz,schematic\n"
                                      "duty,ss,50.5,%,schematic\n"
                                      "range_low,ss,2.6,GHz,schematic\n"
                                      "range_high,ss,5.2,GHz,schematic\n"
                                      "range_low,tt,2.1,GHz,schematic\n"
                                      "range_high,ss temp=-40.0,4.1,GHz,schematic\n"
                                      "logic_bench,tt,0,,configured\n");
    put(run + "/spec/osc/tt/command.log", "fmax_ghz = 5.7\nrbench_wall_s = 233.5\nrbench_core_s = 114.25\n");
    put(run + "/spec/osc/ss/command.log", "rbench_core_s = 109\nfmin_ghz = 2.6\nrbench_wall_s = 225\n");
    const std::vector<SplitRun> s = split_whole_run(lim, run, {"osc"}, {"tt", "ss"});
    CHECK(s.size() == 2 && s[0].label == "osc-tt" && s[1].label == "osc-ss");
    CHECK(s[0].values_csv == kHeader + "range_high,tt,5.7,GHz,schematic\nrange_low,tt,2.1,GHz,schematic\n");
    // ss alone, not ss with a change; duty is dcc's
    CHECK(s[1].values_csv == kHeader + "range_low,ss,2.6,GHz,schematic\nrange_high,ss,5.2,GHz,schematic\n");
    CHECK(s[0].status == "exit 0 wall 233.500 user 114.250 sys 0\n");
    CHECK(s[1].status == "exit 0 wall 225.000 user 109.000 sys 0\n");
    // written out, they read back as runs at the corner's own point
    put(f.root + "/single/osc-tt/spec/values.csv", s[0].values_csv);
    put(f.root + "/single/osc-tt.status", s[0].status);
    const Run r = read_run(f.root + "/single/osc-tt", "osc-tt", "osc", Point{"tt", {}}, lim);
    CHECK(r.have_values && r.values.size() == 2);
    CHECK_NEAR(r.status.core_s, 114.25, 1e-9);
    // dcc at tt has no command.log; a log without the times; a garbled time
    CHECK_THROWS(split_whole_run(lim, run, {"dcc"}, {"tt"}));
    put(run + "/spec/dcc/tt/command.log", "duty_pct = 50\n");
    CHECK_THROWS(split_whole_run(lim, run, {"dcc"}, {"tt"}));
    put(run + "/spec/dcc/tt/command.log", "rbench_wall_s = 12\nrbench_core_s = ten\n");
    CHECK_THROWS(split_whole_run(lim, run, {"dcc"}, {"tt"}));
    // a garbled values.csv or none
    put(run + "/spec/values.csv", "row,where,value\nrange_high,tt,5.7\n");
    CHECK_THROWS(split_whole_run(lim, run, {"osc"}, {"tt"}));
    CHECK_THROWS(split_whole_run(lim, f.root + "/nowhere", {"osc"}, {"tt"}));
}
