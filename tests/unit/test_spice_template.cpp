#include "core/error.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

using namespace ec;
using namespace ec::spice;

TEST(SpiceTemplate, FillsFieldsAndTitle)
{
    std::string deck = renderText("probe", "R1 {{ a }} 0 {{r}}\nC1 {{a}} 0 1f\n", {{"a", "n1"}, {"r", "10"}});
    EXPECT_EQ(deck, "* extractcalc probe kit=" + kitStamp() + "\nR1 n1 0 10\nC1 n1 0 1f\n");
    EXPECT_EQ(kitStamp().size(), 64u);
}

TEST(SpiceTemplate, UnfilledFieldFails)
{
    EXPECT_THROW(renderText("probe", "R1 {{a}} 0 {{r}}\n", {{"a", "n1"}}), Error);
    EXPECT_THROW(renderText("probe", "R1 {{a 0 1\n", {{"a", "n1"}}), Error);
}

TEST(SpiceTemplate, UnusedValueFails)
{
    EXPECT_THROW(renderText("probe", "R1 {{a}} 0 1\n", {{"a", "n1"}, {"r", "10"}}), Error);
}

TEST(SpiceTemplate, MissingTemplateFails)
{
    EXPECT_THROW(render("no_such_template", {}), Error);
}
