#include "core/error.h"
#include "core/text.h"
#include "spice/network.h"
#include "spice/runner.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <functional>

using namespace ec;
using namespace ec::spice;

namespace {

std::string freshBuildDir()
{
    return temporaryFolder("extractcalc-runner");
}

RunnerOptions optionsIn(const std::string& buildDir, int workers = 2)
{
    RunnerOptions options;
    options.buildDir = buildDir;
    options.workers = workers;
    return options;
}

// voltage divider: out = 1k / (R + 1k)
Deck dividerDeck(const std::string& name, double ohms)
{
    Deck deck;
    deck.name = name;
    deck.text = "* divider " + name + "\nVdd vdd 0 1\nR1 vdd x " + formatNumber(ohms) +
                "\nR2 x 0 1k\n.control\nset num_threads=1\nop\nlet out = v(x)\nprint out\n.endc\n.end\n";
    deck.results = {"out"};
    deck.expectedCpuSeconds = 1;
    return deck;
}

class SpiceRunner : public testing::Test {
protected:
    void SetUp() override
    {
        ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "the runner tests need the kit";
        buildDir = freshBuildDir();
    }
    void TearDown() override
    {
        if (!HasFailure())
            std::filesystem::remove_all(buildDir);
    }

    std::string buildDir;
};

}  // namespace

TEST_F(SpiceRunner, ResultsInInputOrder)
{
    std::vector<Deck> decks;
    for (int i = 0; i < 5; ++i)
        decks.push_back(dividerDeck("divider" + std::to_string(i), 1000.0 * (i + 1)));
    std::vector<DeckResult> results = Runner(optionsIn(buildDir)).run(decks);
    ASSERT_EQ(results.size(), decks.size());
    for (int i = 0; i < 5; ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].error;
        EXPECT_EQ(results[i].name, decks[i].name);
        EXPECT_NEAR(results[i].value("out"), 1.0 / (i + 2), 1e-6);
        EXPECT_THROW(results[i].value("other"), Error);
    }
    EXPECT_TRUE(fileExists(buildDir + "/runs/w1/.spiceinit"));

    // every deck that ran has its line in the CPU log, and a cached one adds none
    std::vector<std::string> lines = split(trim(readFile(buildDir + "/runs/cpu.log")), '\n');
    ASSERT_EQ(lines.size(), decks.size());
    for (const Deck& deck : decks)
        EXPECT_EQ(std::count_if(lines.begin(), lines.end(),
                                [&](const std::string& line) { return startsWith(line, deck.name + " "); }),
                  1);
    Runner(optionsIn(buildDir)).run(decks);
    EXPECT_EQ(split(trim(readFile(buildDir + "/runs/cpu.log")), '\n').size(), decks.size());
}

// Decks run from inside a job stay in that job's run folder, so two workers use two folders.
TEST_F(SpiceRunner, JobsRunDecksOnTheirOwnWorker)
{
    Runner runner(optionsIn(buildDir, 2));
    EXPECT_EQ(runner.workers(), 2);
    std::vector<std::vector<DeckResult>> results(4);
    std::vector<std::function<void()>> jobs;
    for (size_t job = 0; job < results.size(); ++job)
        jobs.push_back([&, job] {
            results[job] = runner.run({dividerDeck("job" + std::to_string(job) + "a", 1000.0 * (job + 1)),
                                       dividerDeck("job" + std::to_string(job) + "b", 500.0 * (job + 1))});
        });
    runner.runJobs(jobs);
    for (size_t job = 0; job < results.size(); ++job) {
        ASSERT_EQ(results[job].size(), 2u);
        ASSERT_TRUE(results[job][0].ok) << results[job][0].error;
        ASSERT_TRUE(results[job][1].ok) << results[job][1].error;
        EXPECT_NEAR(results[job][0].value("out"), 1.0 / (job + 2), 1e-6);
        EXPECT_NEAR(results[job][1].value("out"), 1000.0 / (500.0 * (job + 1) + 1000.0), 1e-6);
    }
    EXPECT_FALSE(fileExists(buildDir + "/runs/w2"));
}

TEST_F(SpiceRunner, NegativeWorkerCountFails)
{
    EXPECT_THROW(Runner(optionsIn(buildDir, -1)), Error);
}

TEST_F(SpiceRunner, CacheHitAndGarbledEntry)
{
    Deck deck = dividerDeck("cached", 3000);
    Runner runner(optionsIn(buildDir));
    DeckResult first = runner.runOne(deck);
    ASSERT_TRUE(first.ok) << first.error;
    EXPECT_FALSE(first.cached);

    DeckResult second = runner.runOne(deck);
    ASSERT_TRUE(second.ok) << second.error;
    EXPECT_TRUE(second.cached);
    EXPECT_EQ(second.value("out"), first.value("out"));

    std::string hash = deckHash(deck.text);
    std::string entry = buildDir + "/cache/" + hash.substr(0, 2) + "/" + hash;
    ASSERT_TRUE(fileExists(entry));
    writeFileAtomic(entry, "out = 0.2\nout = 0.2.5\n");
    DeckResult third = runner.runOne(deck);
    ASSERT_TRUE(third.ok) << third.error;
    EXPECT_FALSE(third.cached);
    EXPECT_EQ(third.value("out"), first.value("out"));

    writeFileAtomic(entry, "other = 0.2\n");
    DeckResult fourth = runner.runOne(deck);
    EXPECT_FALSE(fourth.cached);
    EXPECT_TRUE(runner.runOne(deck).cached);
}

TEST_F(SpiceRunner, FailedDeckIsNotCached)
{
    Deck deck = dividerDeck("lacking", 3000);
    deck.results = {"out", "missing"};
    Runner runner(optionsIn(buildDir));
    for (int pass = 0; pass < 2; ++pass) {
        DeckResult result = runner.runOne(deck);
        EXPECT_FALSE(result.ok);
        EXPECT_FALSE(result.cached);
        EXPECT_TRUE(result.values.empty());
        EXPECT_NE(result.error.find("lacking"), std::string::npos) << result.error;
        EXPECT_NE(result.error.find("missing"), std::string::npos) << result.error;
        EXPECT_THROW(result.value("out"), Error);
    }
    std::string hash = deckHash(deck.text);
    EXPECT_FALSE(fileExists(buildDir + "/cache/" + hash.substr(0, 2) + "/" + hash));
}

TEST_F(SpiceRunner, FailedMeasureFailsDeck)
{
    Deck deck;
    deck.name = "badmeasure";
    deck.text = "* failed measure\nVdd vdd 0 pulse(0 1 1n 1p 1p 1n 2n)\nR1 vdd x 1k\nC1 x 0 1p\n"
                ".control\nset num_threads=1\ntran 1p 5n\n"
                "meas tran tgood trig v(vdd) val=0.5 rise=1 targ v(x) val=0.5 rise=1\n"
                "meas tran tbad trig v(vdd) val=5 rise=1 targ v(x) val=0.5 rise=1\n.endc\n.end\n";
    deck.results = {"tgood"};
    DeckResult result = Runner(optionsIn(buildDir)).runOne(deck);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("badmeasure"), std::string::npos) << result.error;
    EXPECT_NE(result.error.find("measure"), std::string::npos) << result.error;
}

TEST_F(SpiceRunner, SyntaxErrorAndMissingThreadSetting)
{
    Deck broken = dividerDeck("broken", 1000);
    broken.text.replace(broken.text.find("R2 x 0 1k"), 9, "R2 x 0");
    Deck threads = dividerDeck("threads", 1000);
    threads.text.replace(threads.text.find("set num_threads=1"), 17, "set num_threads=4");
    std::vector<DeckResult> results = Runner(optionsIn(buildDir)).run({broken, threads});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("broken"), std::string::npos) << results[0].error;
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].error.find("num_threads"), std::string::npos) << results[1].error;
}

TEST_F(SpiceRunner, GuardEndsLongDeck)
{
    Deck deck;
    deck.name = "endless";
    deck.text = "* long transient\nVdd vdd 0 sin(0 1 1g)\nR1 vdd x 1k\nC1 x 0 1p\n"
                ".control\nset num_threads=1\ntran 1f 1u\nlet out = v(x)[0]\nprint out\n.endc\n.end\n";
    deck.results = {"out"};
    deck.expectedCpuSeconds = 0.1;
    DeckResult result = Runner(optionsIn(buildDir)).runOne(deck);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("CPU-time guard"), std::string::npos) << result.error;
    EXPECT_NE(result.error.find("endless"), std::string::npos) << result.error;
}

// DR-06: R = 0 in a pi load, once through the network writer and once written literally
TEST_F(SpiceRunner, ZeroResistancePi)
{
    std::string templateText = readFile("tests/cases/spice/pi_zero_r.sp");
    std::vector<Deck> decks;
    for (double c2 : {0.0, 100e-15}) {
        std::vector<NetworkElement> pi = {{"C1", "y", "0", 5e-15}, {"R1", "y", "far", 0.0}, {"C2", "far", "0", c2}};
        MergedNetwork merged = mergeShorts(pi, {"y"});
        std::string network;
        for (const std::string& line : merged.lines)
            network += line + "\n";
        Deck deck;
        deck.name = "pi_c2_" + formatNumber(c2);
        deck.text = renderText("pi_zero_r", templateText, {{"network", network}, {"far", merged.node.at("far")}});
        deck.results = {"tpd", "tfar"};
        deck.expectedCpuSeconds = 3;
        decks.push_back(deck);

        Deck literal = deck;
        literal.name = "literal_c2_" + formatNumber(c2);
        literal.text = renderText("pi_zero_r", templateText,
                                  {{"network", "C1 y 0 5f\nR1 y far 0\nC2 far 0 " + formatNumber(c2) + "\n"},
                                   {"far", "far"}});
        literal.expectedCpuSeconds = 0.2;
        decks.push_back(literal);
    }

    std::vector<DeckResult> results = Runner(optionsIn(buildDir)).run(decks);
    ASSERT_EQ(results.size(), 4u);
    for (int i : {0, 2}) {
        ASSERT_TRUE(results[i].ok) << results[i].error;
        EXPECT_GT(results[i].value("tpd"), 0.0);
        EXPECT_EQ(results[i].value("tfar"), results[i].value("tpd"));
    }
    EXPECT_GT(results[2].value("tpd"), results[0].value("tpd"));
    for (int i : {1, 3})
        EXPECT_FALSE(results[i].ok) << results[i].name;
    std::cout << "pi with R = 0: tpd " << results[0].value("tpd") << " s (C2 = 0), " << results[2].value("tpd")
              << " s (C2 = 100 fF)\nliteral R = 0: " << results[1].error << "\n" << results[3].error << "\n";
}

// Every failed deck is named with its error, in the order of the run, and a run with none gives "".
TEST(SpiceFailedDecks, NamesEachFailedDeckInOrder)
{
    DeckResult good, first, second;
    good.name = "good";
    good.ok = true;
    first.name = "first";
    first.error = "timestep too small";
    second.name = "second";
    second.error = "no value";
    EXPECT_EQ(failedDecks({good}), "");
    EXPECT_EQ(failedDecks({}), "");
    EXPECT_EQ(failedDecks({first, good, second}), "\n  deck first: timestep too small\n  deck second: no value");
    EXPECT_EQ(failedDecks({second, first}), "\n  deck second: no value\n  deck first: timestep too small");
}
