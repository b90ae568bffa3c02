#include "speed_measure.h"

#include "core/error.h"
#include "core/text.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>

using namespace ec;
using namespace ec::bench;

TEST(BenchPoints, LumpedLoadFollowsDrive)
{
    std::vector<BenchPoint> single = benchPoints(1.0);
    std::vector<BenchPoint> twice = benchPoints(2.0);
    ASSERT_EQ(single.size(), 7u);
    ASSERT_EQ(twice.size(), 7u);

    std::vector<std::string> labels;
    for (const BenchPoint& named : single)
        labels.push_back(named.label);
    EXPECT_EQ(labels, (std::vector<std::string>{"10ps_0.5fF", "10ps_300fF", "2.6ns_0.5fF", "2.6ns_300fF",
                                                "10ps_0.5fF_5kOhm_300fF", "650ps_4fF_2kOhm_20fF",
                                                "100ps_5fF_1kOhm_50fF"}));
    EXPECT_EQ(twice[1].label, "10ps_600fF");
    EXPECT_DOUBLE_EQ(twice[3].point.load.c1, 600e-15);
    EXPECT_DOUBLE_EQ(twice[4].point.load.c2, 300e-15);
    for (const BenchPoint& named : single)
        EXPECT_EQ(named.point.load.r > 0.0, named.point.load.c2 > 0.0) << named.label;
}

TEST(TransientSeconds, DifferenceOverExtraCopies)
{
    EXPECT_DOUBLE_EQ(transientSeconds(0.3, 0.7, 3), 0.2);
    EXPECT_DOUBLE_EQ(transientSeconds(0.3, 0.7, 2), 0.4);
    EXPECT_GT(transientSeconds(0.5, 0.5 + 1e-9, 3), 0.0);
}

TEST(TransientSeconds, LongerDeckMustTakeLonger)
{
    EXPECT_THROW(transientSeconds(0.7, 0.3, 3), Error);
    EXPECT_THROW(transientSeconds(0.5, 0.5, 3), Error);
    EXPECT_THROW(transientSeconds(0.3, 0.7, 1), Error);
    EXPECT_THROW(transientSeconds(std::numeric_limits<double>::quiet_NaN(), 0.7, 3), Error);
}

namespace {

std::vector<RatioRow> threeRows()
{
    return {
        {"cell_a", "a/fall", "p1", "closed/a/p1", "spice/a/p1"},
        {"cell_a", "a/rise", "p2", "closed/a/p2", "spice/a/p2"},
        {"cell_b", "b/fall", "p1", "closed/b/p1", "spice/b/p1"},
    };
}

std::map<std::string, double> threeTimes()
{
    return {
        {"closed/a/p1", 1e-3}, {"spice/a/p1", 0.1},  // 100
        {"closed/a/p2", 2e-3}, {"spice/a/p2", 0.5},  // 250
        {"closed/b/p1", 4e-3}, {"spice/b/p1", 0.2},  // 50
    };
}

std::string lineWith(const std::string& text, const std::string& start)
{
    for (const std::string& line : split(text, '\n'))
        if (startsWith(line, start))
            return line;
    return "";
}

std::string lastWord(const std::string& line)
{
    std::vector<std::string> words = splitWhitespace(line);
    return words.empty() ? "" : words.back();
}

}  // namespace

TEST(RatioTable, PerPointAndCellSums)
{
    RatioTable table = ratioTable(threeRows(), threeTimes());
    EXPECT_TRUE(table.complete);
    EXPECT_EQ(lastWord(lineWith(table.text, "a/fall")), "100");
    EXPECT_EQ(lastWord(lineWith(table.text, "a/rise")), "250");
    // sums, not the mean of the ratios: 0.6 s over 3 ms
    EXPECT_EQ(lastWord(lineWith(table.text, "cell_a")), "200");
    EXPECT_EQ(lastWord(lineWith(table.text, "cell_b")), "50");
}

TEST(RatioTable, MissingRunIsNotRun)
{
    std::map<std::string, double> times = threeTimes();
    times.erase("spice/a/p2");
    RatioTable table = ratioTable(threeRows(), times);
    EXPECT_FALSE(table.complete);
    EXPECT_EQ(lastWord(lineWith(table.text, "a/fall")), "100");
    EXPECT_NE(lineWith(table.text, "a/rise").find("not run"), std::string::npos);
    EXPECT_NE(lineWith(table.text, "cell_a").find("not run"), std::string::npos);
    EXPECT_EQ(lastWord(lineWith(table.text, "cell_b")), "50");
}

TEST(RatioTable, TimeThatIsNotPositiveFails)
{
    std::map<std::string, double> times = threeTimes();
    times["closed/b/p1"] = 0.0;
    EXPECT_THROW(ratioTable(threeRows(), times), Error);
    times = threeTimes();
    times["spice/a/p1"] = -0.1;
    EXPECT_THROW(ratioTable(threeRows(), times), Error);
}

namespace {

spice::Deck dividerDeck()
{
    spice::Deck deck;
    deck.name = "divider";
    deck.text = "* divider\nVdd vdd 0 1\nR1 vdd x 1k\nR2 x 0 1k\n.control\nset num_threads=1\nop\n"
                "let out = v(x)\nprint out\n.endc\n.end\n";
    deck.results = {"out"};
    deck.expectedCpuSeconds = 1;
    return deck;
}

class SpiceCpu : public testing::Test {
protected:
    void SetUp() override { folder = temporaryFolder("extractcalc-bench"); }
    void TearDown() override
    {
        if (!HasFailure())
            std::filesystem::remove_all(folder);
    }

    std::string folder;
};

}  // namespace

TEST_F(SpiceCpu, RunsDeck)
{
    double seconds = spiceCpuSeconds(dividerDeck(), folder);
    EXPECT_GE(seconds, 0.0);
    EXPECT_LT(seconds, 10.0);
}

TEST_F(SpiceCpu, BrokenDeckFails)
{
    spice::Deck threads = dividerDeck();
    threads.text.replace(threads.text.find("set num_threads=1"), 17, "set num_threads=12");
    EXPECT_THROW(spiceCpuSeconds(threads, folder), Error);

    spice::Deck broken = dividerDeck();
    broken.text.replace(broken.text.find("R2 x 0 1k"), 9, "R2 x 0");
    EXPECT_THROW(spiceCpuSeconds(broken, folder), Error);

    spice::Deck missing = dividerDeck();
    missing.results = {"out", "other"};
    EXPECT_THROW(spiceCpuSeconds(missing, folder), Error);
}
