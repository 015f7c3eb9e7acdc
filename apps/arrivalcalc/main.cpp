#include "embedded.h"

#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
#include "util/error.h"
#include "write/report.h"

#include <CLI/CLI.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

using namespace arrivalcalc;

namespace {

struct Options {
    std::string netlist;
    std::string spef;
    std::string liberty;
    std::vector<std::string> constraints;
    std::string net;
    std::string csv;
};

std::string kit_liberty()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set, so the kit's tt Liberty cannot be found; give --liberty");
    std::string path = std::string(root) +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::is_regular_file(path))
        throw Error(path + ": no such file");
    return path;
}

int run(const Options& options)
{
    bool lesson = options.netlist.empty() && options.spef.empty() && options.constraints.empty();
    if (!lesson && (options.netlist.empty() || options.constraints.empty()))
        throw Error("give --netlist and --constraints (and --spef for parasitics), or none of them for the "
                    "built-in lesson");

    liberty::Library library =
        liberty::read_liberty(options.liberty.empty() ? kit_liberty() : options.liberty);
    netlist::Netlist design = lesson
        ? netlist::read_verilog_text(lesson::netlist_text, "lwire.v (built in)")
        : netlist::read_verilog(options.netlist);
    std::optional<spef::Spef> parasitics;
    if (lesson)
        parasitics = spef::read_spef_text(lesson::spef_text, "lwire-1000.spef (built in)");
    else if (!options.spef.empty())
        parasitics = spef::read_spef(options.spef);
    timing::Constraints constraints = lesson
        ? timing::read_constraints_text(lesson::constraints_text, "lwire.sdc (built in)", library.time_unit,
                                          library.capacitance_unit)
        : timing::read_constraints(options.constraints, library.time_unit, library.capacitance_unit);

    timing::Analysis analysis =
        timing::analyse(design, library, parasitics ? &*parasitics : nullptr, constraints);

    if (!options.net.empty()) {
        const timing::NetResult* net = timing::find_net(analysis, options.net);
        if (!net)
            throw Error("no net " + options.net + " was timed");
        timing::Analysis only;
        only.nets.push_back(*net);
        for (const timing::ArcResult& arc : net->arcs) {
            for (const timing::EdgeResult& edge : arc.edges)
                only.failed_edges += edge.failed ? 1 : 0;
        }
        only.not_used = analysis.not_used;
        analysis = only;
    }

    std::cout << "netlist " << design.file << "\nSPEF " << (parasitics ? parasitics->file : "none")
              << "\nLiberty " << library.file << "\nconstraints " << constraints.file << "\n\n";
    write::unused_constraints(constraints, analysis, std::cout);
    write::arc_report(analysis, std::cout);

    if (!options.csv.empty()) {
        std::ofstream csv(options.csv);
        if (!csv)
            throw Error(options.csv + ": cannot write");
        write::arc_csv(analysis, csv);
        csv.close();
        if (!csv)
            throw Error(options.csv + ": write error");
    }
    return analysis.failed_edges > 0 ? 2 : 0;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"Driver delay, wire delay and slews per arc from a netlist, a SPEF and a Liberty file"};
    Options options;
    app.add_option("--netlist", options.netlist, "structural Verilog netlist")->check(CLI::ExistingFile);
    app.add_option("--spef", options.spef, "parasitics")->check(CLI::ExistingFile);
    app.add_option("--liberty", options.liberty,
                   "Liberty file (default: the kit's tt corner under PDK_ROOT)")
        ->check(CLI::ExistingFile);
    app.add_option("--constraints", options.constraints,
                   "SDC as the flow's write_sdc writes it; repeat to read further files after it, in order")
        ->check(CLI::ExistingFile);
    app.add_option("--net", options.net, "report this net only");
    app.add_option("--csv", options.csv, "also write one row per arc, edge and load pin here");
    CLI11_PARSE(app, argc, argv);

    try {
        return run(options);
    } catch (const std::exception& error) {
        std::cerr << "arrivalcalc: " << error.what() << "\n";
        return 1;
    }
}
