#include "core/error.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

using namespace ec;
using namespace ec::spice;

TEST(SpiceResults, PlainAndMeasureLines)
{
    std::string log = "Circuit: * test\n"
                      "tpd                 =  2.477716e-11 targ=  1.347772e-10 trig=  1.100000e-10\n"
                      "xval = 3.5\n"
                      "x = 3.500000e+00\n";
    auto values = parseResults(log, {"tpd", "xval"});
    EXPECT_EQ(values.size(), 2u);
    EXPECT_DOUBLE_EQ(values.at("tpd"), 2.477716e-11);
    EXPECT_DOUBLE_EQ(values.at("xval"), 3.5);
}

TEST(SpiceResults, MissingDeclaredNameFails)
{
    EXPECT_THROW(parseResults("a = 1\n", {"a", "b"}), Error);
    EXPECT_THROW(parseResults("b = \n", {"b"}), Error);
}

TEST(SpiceResults, FailedMeasureFails)
{
    std::string log = "Error: measure  bad  trig(TRIG) : out of interval\n"
                      " meas tran bad trig v(a) val=5 rise=1 targ v(y) val=0.6 fall=1 failed!\n"
                      "tpd = 1e-11\n";
    EXPECT_THROW(parseResults(log, {"tpd"}), Error);
}

TEST(SpiceResults, ErrorLinesFail)
{
    for (std::string line : {"Warning: 'r1 vdd x' is not a valid resistor instance line, ignored!",
                             "Error on line 4 or its substitute:",
                             "warning, can't find model 'nosuchmodel' from line",
                             "Warning: singular matrix:  check node y",
                             "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"y\"",
                             "ERROR, library file cornerMOSlv.lib, section definition mos_xx not found"})
        EXPECT_THROW(parseResults(line + "\na = 1\n", {"a"}), Error) << line;
}

// The interrupt that a deck's own `stop when` causes is no error; one without the breakpoint's
// "condition met" line before it is, and so is an interrupt after other output.
TEST(SpiceResults, InterruptOnlyAfterTheDecksBreakpoint)
{
    std::string stopped = " Reference value :  4.31212e-091 : condition met: stop  when v(far) > 1.08\n"
                          "doAnalyses: pause requested\n\n"
                          "tran simulation interrupted\n"
                          "a = 1\n";
    EXPECT_DOUBLE_EQ(parseResults(stopped, {"a"}).at("a"), 1.0);
    EXPECT_EQ(firstErrorLine(stopped), "");

    std::string stale = "2 : condition met: stop  when v(out) > 1.08\n"
                        "doAnalyses: Too many iterations without convergence\n\n"
                        "tran simulation interrupted\n"
                        "a = 1\n";
    EXPECT_DOUBLE_EQ(parseResults(stale, {"a"}).at("a"), 1.0);

    std::string bare = "doAnalyses: pause requested\n\ntran simulation interrupted\na = 1\n";
    EXPECT_THROW(parseResults(bare, {"a"}), Error);
    EXPECT_EQ(firstErrorLine(bare), "tran simulation interrupted");

    std::string twice = stopped + "tran simulation interrupted\n";
    EXPECT_THROW(parseResults(twice, {"a"}), Error);
    std::string later = " 2 : condition met: stop  when v(out) < 0.12\nb = 2\ntran simulation interrupted\na = 1\n";
    EXPECT_THROW(parseResults(later, {"a"}), Error);
}

TEST(SpiceResults, DuplicateValues)
{
    EXPECT_DOUBLE_EQ(parseResults("a = 1\na = 1.0\n", {"a"}).at("a"), 1.0);
    EXPECT_THROW(parseResults("a = 1\na = 2\n", {"a"}), Error);
    EXPECT_THROW(parseResults("a = 2\na = 1\n", {"a"}), Error);
}

TEST(SpiceResults, GarbledLineIgnoredOnlyWhenNotDeclared)
{
    EXPECT_DOUBLE_EQ(parseResults("b = 1x7\na = 4\n", {"a"}).at("a"), 4.0);
    EXPECT_THROW(parseResults("b = 1x7\na = 4\n", {"a", "b"}), Error);
}

TEST(SpiceResults, NonFiniteFails)
{
    EXPECT_THROW(parseResults("a = nan\n", {"a"}), Error);
    EXPECT_THROW(parseResults("a = -inf\n", {"a"}), Error);
    EXPECT_THROW(parseResults("a = 1e999\n", {"a"}), Error);
}
