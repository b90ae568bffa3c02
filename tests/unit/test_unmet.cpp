#include "core/error.h"
#include "report/unmet.h"

#include <gtest/gtest.h>

using namespace ec;
using namespace ec::report;

TEST(Pending, ParsesRowsAndRejectsGarble)
{
    auto rows = parsePending("# comment\nstep:spef   not built yet\n\ndevice:nmos/tt  worst 4.9%\n", "p");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].key, "device:nmos/tt");
    EXPECT_EQ(rows[1].reason, "worst 4.9%");
    EXPECT_EQ(rows[1].line, 4);
    EXPECT_THROW(parsePending("step:lonely\n", "p"), Error);
    EXPECT_THROW(parsePending("nokey reason\n", "p"), Error);
    EXPECT_THROW(parsePending("step:a one\nstep:a two\n", "p"), Error);
}

// A key is listed only when a row has it exactly, not as a prefix or a part of a reason.
TEST(Pending, ListedByExactKey)
{
    auto rows = parsePending("host:fresh-law   differs here\ntest:A.B   names host:fresh-law-x\n", "p");
    EXPECT_TRUE(listed(rows, "host:fresh-law"));
    EXPECT_TRUE(listed(rows, "test:A.B"));
    EXPECT_FALSE(listed(rows, "host:fresh"));
    EXPECT_FALSE(listed(rows, "host:fresh-law-x"));
    EXPECT_FALSE(listed({}, "host:fresh-law"));
}

TEST(Pending, OutcomesNeedKeyAndReason)
{
    auto outcomes = parseOutcomes("met device:pmos/tt\nunmet device:nmos/tt worst 4.9% at vgs=0.66\n", "o");
    ASSERT_EQ(outcomes.size(), 2u);
    EXPECT_TRUE(outcomes[0].met);
    EXPECT_EQ(outcomes[1].reason, "worst 4.9% at vgs=0.66");
    EXPECT_EQ(parseOutcomes(formatOutcomes(outcomes), "o")[1].reason, outcomes[1].reason);
    EXPECT_THROW(parseOutcomes("unmet device:nmos/tt\n", "o"), Error);
    EXPECT_THROW(parseOutcomes("passed device:nmos/tt\n", "o"), Error);
    EXPECT_THROW(parseOutcomes("met device:nmos/tt extra\n", "o"), Error);
}

TEST(Pending, MissingAndStaleRowsInBothOrders)
{
    auto pending = parsePending("device:nmos/tt worst 4.9%\nstep:spef not built yet\n", "p");
    std::vector<Outcome> agree = {{"device:nmos/tt", false, "worst 4.9%"}, {"device:pmos/tt", true, ""}};
    EXPECT_TRUE(compareWithPending(pending, agree).empty());

    std::vector<Outcome> missing = {{"device:pmos/tt", false, "worst 3.1%"}, {"device:nmos/tt", false, "worst 4.9%"}};
    auto problems = compareWithPending(pending, missing);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("device:pmos/tt has no row"), std::string::npos);

    std::vector<Outcome> stale = {{"device:nmos/tt", true, ""}, {"device:pmos/tt", true, ""}};
    problems = compareWithPending(pending, stale);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("stale row device:nmos/tt"), std::string::npos);
}

TEST(Pending, WholeCornerRowCoversItsCells)
{
    auto pending = parsePending("x:liberty:tt/present every cell left out\n", "p");
    std::vector<Outcome> unmet = {{"x:liberty:inv/tt/present", false, "interpolation"}};
    EXPECT_TRUE(compareWithPending(pending, unmet).empty());

    std::vector<Outcome> otherCorner = {{"x:liberty:inv/ff/present", false, "interpolation"}};
    EXPECT_EQ(compareWithPending(pending, otherCorner).size(), 1u);

    std::vector<Outcome> oneMet = {{"x:liberty:inv/tt/present", false, "interpolation"},
                                   {"x:liberty:nand/tt/present", true, ""}};
    auto problems = compareWithPending(pending, oneMet);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("stale row x:liberty:tt/present"), std::string::npos);
}
