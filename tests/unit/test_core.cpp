#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"

#include <gtest/gtest.h>

using namespace ec;

TEST(Text, SpiceNumbers)
{
    EXPECT_DOUBLE_EQ(parseSpiceNumber("740.00n", "w"), 740e-9);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("1.12u", "w"), 1.12e-6);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("2meg", "r"), 2e6);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("5fF", "c"), 5e-15);
    EXPECT_THROW(parseSpiceNumber("1.2.3", "x"), Error);
    EXPECT_THROW(parseSpiceNumber("", "x"), Error);
}

TEST(Text, StrictNumbers)
{
    EXPECT_DOUBLE_EQ(parseNumber(" 1e-3 ", "x"), 1e-3);
    EXPECT_THROW(parseNumber("1e-3x", "x"), Error);
    EXPECT_THROW(parseNumber("nan", "x"), Error);
}

TEST(Corner, TableAndLookup)
{
    EXPECT_EQ(allCorners().size(), 9u);
    EXPECT_EQ(defaultCorner().name, "tt_1p20V_27C");
    EXPECT_EQ(findCorner("ss_1p08V_125C").section(), "mos_ss");
    EXPECT_THROW(findCorner("nokit_corner"), Error);
    for (const Corner& corner : allCorners()) {
        EXPECT_GE(corner.temperature, kModelMinTemperature);
        EXPECT_LE(corner.temperature, kModelMaxTemperature);
    }
}

TEST(Options, ParsesAndRejects)
{
    Options options({"--corner", "tt_1p20V_27C", "--check", "--slew", "100p"}, {"corner", "slew"}, {"check"});
    EXPECT_EQ(options.text("corner"), "tt_1p20V_27C");
    EXPECT_TRUE(options.has("check"));
    EXPECT_DOUBLE_EQ(options.number("slew"), 100e-12);
    EXPECT_THROW(Options({"--bogus"}, {"corner"}), Error);
    EXPECT_THROW(Options({"--corner"}, {"corner"}), Error);
}
