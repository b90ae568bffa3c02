#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "spice/process.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace ec;

namespace {

// Commands that make would run for the targets, printed by make -n without running any of them.
std::string dryRun(const std::string& targets)
{
    std::string folder = temporaryFolder("extractcalc-make");
    std::string log = folder + "/make.log";

    // a make that runs the unit tests passes its own flags down, which must not reach this one
    std::vector<std::string> argv = {"make", "-n", "--no-print-directory", "JOBS=2", "CORNER=tt_1p20V_27C"};
    for (const std::string& target : splitWhitespace(targets))
        argv.push_back(target);
    spice::ProcessStatus status =
        spice::runProcess(argv, "", log, {{"MAKEFLAGS", ""}, {"MFLAGS", ""}, {"MAKELEVEL", ""}, {"LC_ALL", "C"}}, 0);
    std::string output = readFile(log);
    std::filesystem::remove_all(folder);
    if (status.signal != 0 || status.exitCode != 0)
        throw Error("make -n " + targets + " failed:\n" + output);
    return output;
}

// How often each subcommand that runs ngspice appears, and every such command that lacks
// --workers 2.
struct WorkerUse {
    std::map<std::string, int> seen;
    std::vector<std::string> missing;
};

WorkerUse workerUse(const std::string& commands)
{
    const std::set<std::string> pooled = {"extract", "playback", "unequal", "calibrate", "verify", "liberty"};
    WorkerUse use;
    for (const std::string& program : {std::string("build/bin/extractcalc "), std::string("/extractcalc_bench ")}) {
        for (size_t at = commands.find(program); at != std::string::npos; at = commands.find(program, at + 1)) {
            size_t start = at + program.size();
            size_t end = commands.find_first_of(";|&\n", start);
            std::vector<std::string> words = splitWhitespace(commands.substr(start, end - start));
            std::string name = program == "/extractcalc_bench " ? "bench" : words.empty() ? "" : words[0];
            bool check = std::find(words.begin(), words.end(), "--check") != words.end();
            if (name != "bench" && (!pooled.count(name) || check))
                continue;
            ++use.seen[name];
            auto workers = std::find(words.begin(), words.end(), "--workers");
            if (workers == words.end() || workers + 1 == words.end() || workers[1] != "2")
                use.missing.push_back(commands.substr(at, end - at));
        }
    }
    return use;
}

}  // namespace

TEST(Makefile, JobsSetTheWorkersOfEveryNgspiceCommand)
{
    WorkerUse use = workerUse(dryRun("test models calibrate release faultbuild bench"));
    for (const std::string& name : {"extract", "playback", "unequal", "calibrate", "verify", "liberty", "bench"})
        EXPECT_GT(use.seen[name], 0) << "make -n printed no " << name << " command";
    for (const std::string& command : use.missing)
        ADD_FAILURE() << "no --workers 2 with JOBS=2: " << command;
}

TEST(Makefile, CommandWithoutWorkersIsFound)
{
    WorkerUse use = workerUse("build/bin/extractcalc calibrate --corner x --workers 2 && "
                              "build/bin/extractcalc calibrate --corner x --check\n"
                              "build/bin/extractcalc verify --corner x --workers\n"
                              "build/bin/extractcalc netlists\n");
    EXPECT_EQ(use.seen["calibrate"], 1);
    ASSERT_EQ(use.missing.size(), 1u);
    EXPECT_EQ(use.missing[0], "build/bin/extractcalc verify --corner x --workers");
}

TEST(Makefile, UnknownTargetFails)
{
    try {
        dryRun("nokit-target");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("make -n nokit-target failed"), std::string::npos) << message;
        EXPECT_NE(message.find("No rule to make target"), std::string::npos) << message;
    }
}

// What a command makes of a JOBS that is empty, garbled or not whole
TEST(Makefile, GarbledWorkerCountFails)
{
    auto errorOf = [](const std::vector<std::string>& args) {
        try {
            Options(args, {"corner", "workers"}).integer("workers", 0);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    EXPECT_EQ(errorOf({"--corner", "x", "--workers"}), "option --workers needs a value");
    EXPECT_NE(errorOf({"--workers", "many"}).find("--workers"), std::string::npos);
    EXPECT_EQ(errorOf({"--workers", "2.5"}), "option --workers must be a whole number");
    EXPECT_EQ(errorOf({"--workers", "3"}), "no error");
}
