#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"

#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace ec {
int runNetlists(const std::vector<std::string>& args);
int runExtract(const std::vector<std::string>& args);
int runPlayback(const std::vector<std::string>& args);
int runDelay(const std::vector<std::string>& args);
int runCalibrate(const std::vector<std::string>& args);
int runLiberty(const std::vector<std::string>& args);
int runPending(const std::vector<std::string>& args);
int runUnseen(const std::vector<std::string>& args);
int runVerify(const std::vector<std::string>& args);
int runUnequal(const std::vector<std::string>& args);
}

namespace {

struct OptionHelp {
    const char* name;
    const char* text;
};

struct Command {
    std::function<int(const std::vector<std::string>&)> run;
    const char* summary;
    std::vector<OptionHelp> options;
    const char* results;
};

// options that several commands share
const OptionHelp kCorner = {"--corner NAME", "corner (default tt_1p20V_27C, `extractcalc help` lists all nine)"};
const OptionHelp kCells = {"--cells A,B", "cells to run (default every built cell), a subset run"};
const OptionHelp kWorkers = {"--workers N", "ngspice runs at a time (default one a core)"};
const OptionHelp kPending = {"--pending FILE", "list of what is not built or not met (default signoff/pending)"};
const OptionHelp kCalibration = {"--calibration FILE",
                                 "calibration factors to read (default build/calibration/CORNER.cal)"};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"netlists",
         {ec::runNetlists, "copy each cell's subcircuit from the kit into build/netlists",
          {{"--cells A,B", "cells to copy (default every covered cell)"}},
          "build/netlists/CELL.spice"}},
        {"extract",
         {ec::runExtract, "sweep, fit and play back the device laws of a corner, unequal paths' laws included",
          {kCorner, kWorkers,
           {"--kinds K,...",
            "extract these kinds only, and no unequal law, and fail when a law differs from the committed one"},
           {"--committed FILE", "the committed model that --kinds compares with (default models/CORNER.model)"}},
          "build/models/CORNER.model, build/reports/extract_CORNER.txt and unmet_extract_CORNER.txt; with --kinds "
          "beside them, with .subset in the names"}},
        {"playback",
         {ec::runPlayback, "check and play back the committed device model of a corner",
          {kCorner, kWorkers, {"--models FILE", "committed model to check (default models/CORNER.model)"},
           {"--stride N", "play back every N-th gate row (default 4), every row of a kind that missed; an "
                          "unequal law on every point its fit left out"}},
          "the model copied to build/models/CORNER.model, build/reports/extract_CORNER.txt and "
          "unmet_extract_CORNER.txt"}},
        {"delay",
         {ec::runDelay, "delay and slew of one arc into a CRC pi load",
          {kCorner,
           {"--cell NAME", "cell, for example sg13g2_a21oi_1"},
           {"--arc IN:OUT", "input and output pin, for example A1:Y"},
           {"--edge rise|fall", "the OUTPUT edge"},
           {"--slew TIME", "input slew in s, the 20 to 80% time with derate 1 as the Liberty header states it"},
           {"--c1 CAP", "capacitance at the driving point in F"},
           {"--r RES", "resistance of the pi load in ohm (default 0)"},
           {"--c2 CAP", "capacitance at the far node in F (default 0)"},
           {"--side PIN=0,PIN=1", "states of the other inputs (default \"-\", for an arc without side pins)"},
           kCalibration,
           kPending,
           {"--bare", "the closed form without calibration factors"},
           {"--allow-unmet",
            "compute a cell that the pending list leaves out at the corner, and say so on the first line"}},
          "delay and slew at the driving point and the far node in ps on stdout. A point beyond the tables' "
          "slew range (10 ps to 2.6 ns) or load range (C1 + C2 from 0.5 fF to 300 fF, times the output stage's "
          "width over inv_1's) is warned on stderr"}},
        {"calibrate",
         {ec::runCalibrate, "fit per-arc factors to ngspice on training points (--check)",
          {kCorner, kCells, kWorkers,
           {"--committed FILE", "committed factors that --sample compares with (default calibration/CORNER.cal)"},
           kPending,
           {"--calibration FILE", "where a subset run writes its factors, or what --check reads"},
           {"--check", "fail on a fit that ended on a bound, unless a row of the pending list names it"},
           {"--sample", "recalibrate one transition a kind and compare with the committed factors within 2%"}},
          "build/calibration/CORNER.cal and build/reports/calibrate_CORNER.txt. A subset run writes beside "
          "them with .subset in the names (build/calibration/CORNER.subset.cal)"}},
        {"liberty",
         {ec::runLiberty, "write the Liberty library of a corner",
          {kCorner, kCells, kWorkers, kPending, kCalibration},
          "build/liberty/extractcalc_CORNER.lib, the cells left out in build/liberty/unmet/extractcalc_CORNER.lib "
          "(library extractcalc_unmet_CORNER), build/reports/liberty_CORNER.txt and unmet_liberty_CORNER.txt. A "
          "subset run writes beside them with .subset in the names"}},
        {"unseen",
         {ec::runUnseen, "write the unseen points of the built cells as SPEF and literal elements",
          {kCorner, kCells, {"--out DIR", "folder to write (default tests/cases/unseen)"},
           {"--filed FILE", "points filed against a transition, appended to its drawn ones (default DIR/filed.txt)"}},
          "DIR/points.txt, and DIR/STEM.spef and DIR/STEM.sp for every transition"}},
        {"verify",
         {ec::runVerify, "the unseen gate: calculator against ngspice on the kit's netlist",
          {kCorner, kCells, kWorkers,
           {"--set DIR", "unseen set to read (default tests/cases/unseen)"},
           kPending,
           {"--transitions K,...", "transition keys to run, for example sg13g2_inv_1/A:Y/-/fall"},
           kCalibration,
           {"--sample", "one transition a kind, every transition with points in DIR/filed.txt and every transition a row of the pending list names"},
           {"--strict", "fail on a miss"}},
          "build/reports/verify_CORNER.txt and unmet_verify_CORNER.txt. A subset run (--cells, --transitions, "
          "--set) writes beside them with .subset in the names"}},
        {"unequal",
         {ec::runUnequal, "play back the committed law of every stack of unequal levels against the cell's devices",
          {kCorner, kWorkers, {"--models FILE", "model to play back (default build/models/CORNER.model)"}},
          "build/reports/unequal_CORNER.txt and unmet_unequal_CORNER.txt"}},
        {"pending",
         {ec::runPending, "compare signoff/pending with the measured misses of extract and liberty",
          {{"--corners A,B", "corners whose unmet_extract and unmet_liberty reports are read (default "
                             "tt_1p20V_27C)"},
           kPending},
          "one line per measured part on stdout, and an error for a missing or stale row"}},
    };
    return table;
}

void usage(FILE* stream)
{
    std::fprintf(stream, "usage: extractcalc <command> [options]\n       extractcalc <command> --help\n\n");
    for (const auto& [name, command] : commands())
        std::fprintf(stream, "  %-10s %s\n", name.c_str(), command.summary);
    std::string corners;
    for (const ec::Corner& corner : ec::allCorners())
        corners += (corners.empty() ? "" : " ") + corner.name;
    std::fprintf(stream, "\ncorners: %s\n", corners.c_str());
}

void commandHelp(const std::string& name, const Command& command)
{
    std::printf("usage: extractcalc %s [options]\n\n%s\n\n", name.c_str(), command.summary);
    for (const OptionHelp& option : command.options)
        std::printf("  %-20s %s\n", option.name, option.text);
    std::printf("\nresults: %s\n", command.results);
    if (name == "delay")
        std::printf("\nnumbers: a plain decimal number, then optionally %s\n", ec::spiceSuffixes().c_str());
}

bool isHelp(const std::string& arg)
{
    return arg == "--help" || arg == "-h" || arg == "help";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage(stderr);
        return 2;
    }
    std::string name = argv[1];
    std::vector<std::string> args(argv + 2, argv + argc);
    if (isHelp(name) && args.empty()) {
        usage(stdout);
        return 0;
    }
    if (isHelp(name)) {
        if (args.size() != 1) {
            std::fprintf(stderr, "extractcalc: help takes one command at most\n");
            return 2;
        }
        name = args[0];
        args = {"--help"};
    }
    auto it = commands().find(name);
    if (it == commands().end()) {
        std::fprintf(stderr, "extractcalc: unknown command '%s'\n", name.c_str());
        usage(stderr);
        return 2;
    }
    for (const std::string& arg : args)
        if (arg == "--help" || arg == "-h") {
            commandHelp(name, it->second);
            return 0;
        }
    try {
        return it->second.run(args);
    } catch (const ec::Error& error) {
        std::fprintf(stderr, "extractcalc %s: %s\n", name.c_str(), error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "extractcalc %s: internal error: %s\n", name.c_str(), error.what());
        return 1;
    }
}
