#include "core/error.h"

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

struct Command {
    std::function<int(const std::vector<std::string>&)> run;
    const char* summary;
};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"netlists", {ec::runNetlists, "copy each cell's subcircuit from the kit into build/netlists"}},
        {"extract", {ec::runExtract, "sweep, fit and play back the device laws of a corner"}},
        {"playback", {ec::runPlayback, "check and play back the committed device model of a corner"}},
        {"delay", {ec::runDelay, "delay and slew of one arc into a CRC pi load"}},
        {"calibrate", {ec::runCalibrate, "fit per-arc factors to ngspice on training points (--check)"}},
        {"liberty", {ec::runLiberty, "write the Liberty library of a corner"}},
        {"unseen", {ec::runUnseen, "write the unseen points of the built cells as SPEF and literal elements"}},
        {"verify", {ec::runVerify, "the unseen gate: calculator against ngspice on the kit's netlist"}},
        {"unequal", {ec::runUnequal, "play back the law of every stack of unequal levels against the cell's devices"}},
        {"pending", {ec::runPending, "compare signoff/pending with the measured misses of extract and liberty"}},
    };
    return table;
}

void usage()
{
    std::fprintf(stderr, "usage: extractcalc <command> [options]\n\n");
    for (const auto& [name, command] : commands())
        std::fprintf(stderr, "  %-10s %s\n", name.c_str(), command.summary);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage();
        return 2;
    }
    auto it = commands().find(argv[1]);
    if (it == commands().end()) {
        std::fprintf(stderr, "extractcalc: unknown command '%s'\n", argv[1]);
        usage();
        return 2;
    }
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        return it->second.run(args);
    } catch (const ec::Error& error) {
        std::fprintf(stderr, "extractcalc %s: %s\n", argv[1], error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "extractcalc %s: internal error: %s\n", argv[1], error.what());
        return 1;
    }
}
