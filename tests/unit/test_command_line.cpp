#include "core/text.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <sys/wait.h>

using namespace ec;

namespace {

struct Result {
    int status = -1;
    std::string out, err;
};

// Runs the program with `args` from the project root, as every test runs.
Result program(const std::string& args)
{
    std::string folder = temporaryFolder("extractcalc-cli");
    std::string command = std::string(EXTRACTCALC_PROGRAM) + " " + args + " >" + folder + "/out 2>" + folder + "/err";
    int status = std::system(command.c_str());
    Result result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = readFile(folder + "/out");
    result.err = readFile(folder + "/err");
    std::filesystem::remove_all(folder);
    return result;
}

const std::vector<std::string> kCommands = {"calibrate", "delay",   "extract", "liberty", "netlists",
                                            "pending",   "playback", "unequal", "unseen",  "verify"};

}  // namespace

TEST(CommandLine, HelpListsEveryCommandAndCorner)
{
    for (const char* asked : {"--help", "help", "-h"}) {
        Result help = program(asked);
        EXPECT_EQ(help.status, 0) << asked;
        EXPECT_TRUE(help.err.empty()) << help.err;
        for (const std::string& name : kCommands)
            EXPECT_NE(help.out.find("  " + name + " "), std::string::npos) << name << "\n" << help.out;
        EXPECT_NE(help.out.find("ss_1p08V_125C"), std::string::npos) << help.out;
    }
    Result bare = program("");
    EXPECT_EQ(bare.status, 2);
    EXPECT_NE(bare.err.find("usage: extractcalc"), std::string::npos) << bare.err;
}

// Every command's help gives its options and where its results land, whatever else is given.
TEST(CommandLine, HelpOfEachCommand)
{
    for (const std::string& name : kCommands) {
        for (const std::string& args : {name + " --help", "help " + name, name + " --corner nokit --help"}) {
            Result help = program(args);
            EXPECT_EQ(help.status, 0) << args;
            EXPECT_TRUE(startsWith(help.out, "usage: extractcalc " + name + " [options]\n")) << help.out;
            EXPECT_NE(help.out.find("\n  --"), std::string::npos) << help.out;
            EXPECT_NE(help.out.find("\nresults: "), std::string::npos) << help.out;
        }
    }
    Result delay = program("delay --help");
    for (const char* text : {"--allow-unmet", "--pending FILE", "--calibration FILE", "the OUTPUT edge",
                             "20 to 80%", "in F", "in ohm", "f p n u m k meg g t"})
        EXPECT_NE(delay.out.find(text), std::string::npos) << text << "\n" << delay.out;
    Result calibrate = program("calibrate --help");
    EXPECT_NE(calibrate.out.find(".subset.cal"), std::string::npos) << calibrate.out;
}

TEST(CommandLine, UnknownCommandOrTopic)
{
    for (const char* args : {"nokit", "nokit --help", "help nokit", "help delay verify"}) {
        Result result = program(args);
        EXPECT_EQ(result.status, 2) << args;
        EXPECT_TRUE(result.out.empty()) << result.out;
        EXPECT_NE(result.err.find("extractcalc: "), std::string::npos) << result.err;
    }
}

// Garbled input fails with the field named and exit code 1, before any build file is read.
TEST(CommandLine, GarbledInputFails)
{
    std::string delay = "delay --cell sg13g2_inv_1 --arc A:Y --edge fall --slew 100p ";
    Result hex = program(delay + "--c1 0x5p");
    EXPECT_EQ(hex.status, 1);
    EXPECT_TRUE(hex.out.empty()) << hex.out;
    EXPECT_NE(hex.err.find("--c1: bad suffix in '0x5p', expected a scale f p n u m k meg g t"), std::string::npos)
        << hex.err;
    Result twice = program(delay + "--c1 5f --c1 6f");
    EXPECT_EQ(twice.status, 1);
    EXPECT_NE(twice.err.find("option --c1 is given twice"), std::string::npos) << twice.err;
    Result corner = program(delay + "--c1 5f --corner tt_1p2V_27C");
    EXPECT_EQ(corner.status, 1);
    EXPECT_NE(corner.err.find("unknown corner 'tt_1p2V_27C', expected one of tt_1p20V_m40C"), std::string::npos)
        << corner.err;
}
