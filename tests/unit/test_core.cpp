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

// A suffix that is neither a scale nor a unit of the list is an error naming the field, never a
// number read up to it; hex, inf and nan are no decimal numbers.
TEST(Text, SpiceSuffixes)
{
    EXPECT_DOUBLE_EQ(parseSpiceNumber("5F", "--c1"), 5e-15);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("5pf", "--c1"), 5e-12);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("0.13um", "l"), 0.13e-6);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("1kOhm", "--r"), 1e3);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("2ohm", "--r"), 2.0);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("100ps", "--slew"), 100e-12);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("1e-9s", "--slew"), 1e-9);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("1.2v", "v"), 1.2);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("3MEGHz", "f"), 3e6);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("5ma", "i"), 5e-3);
    EXPECT_DOUBLE_EQ(parseSpiceNumber(".5n", "x"), 0.5e-9);
    EXPECT_DOUBLE_EQ(parseSpiceNumber("-2e+3m", "x"), -2.0);

    for (const char* garbled : {"5x", "0x5p", "0x5", "5fx", "5ohms", "5a", "5m m", "inf", "nan", "1e", "1e5e",
                                "5fff", "5meg5", "e5", ".", "-"}) {
        try {
            parseSpiceNumber(garbled, "--c1");
            ADD_FAILURE() << "'" << garbled << "' was taken";
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_TRUE(startsWith(message, "--c1: ")) << message;
        }
    }
    try {
        parseSpiceNumber("5x", "--c1");
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("f p n u m k meg g t"), std::string::npos) << error.what();
    }
}

TEST(Text, StrictNumbers)
{
    EXPECT_DOUBLE_EQ(parseNumber(" 1e-3 ", "x"), 1e-3);
    EXPECT_DOUBLE_EQ(parseNumber("+2.", "x"), 2.0);
    EXPECT_THROW(parseNumber("1e-3x", "x"), Error);
    EXPECT_THROW(parseNumber("nan", "x"), Error);
    EXPECT_THROW(parseNumber("inf", "x"), Error);
    EXPECT_THROW(parseNumber("0x10", "x"), Error);
    EXPECT_THROW(parseNumber("0x1p3", "x"), Error);
    EXPECT_THROW(parseNumber("1e999", "x"), Error);
}

// Blank and comment lines drop out, the rest come trimmed with their numbers over every line.
TEST(Text, ContentLines)
{
    std::vector<ContentLine> lines = contentLines("# head\n\n  a b  \n\t# note\nc\n");
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0].text, "a b");
    EXPECT_EQ(lines[0].number, 3);
    EXPECT_EQ(lines[1].text, "c");
    EXPECT_EQ(lines[1].number, 5);
    EXPECT_TRUE(contentLines("").empty());
}

TEST(Corner, TableAndLookup)
{
    EXPECT_EQ(allCorners().size(), 9u);
    EXPECT_EQ(defaultCorner().name, "tt_1p20V_27C");
    EXPECT_EQ(findCorner("ss_1p08V_125C").section(), "mos_ss");
    try {
        findCorner("nokit_corner");
        ADD_FAILURE() << "an unknown corner was taken";
    } catch (const Error& error) {
        for (const Corner& corner : allCorners())
            EXPECT_NE(std::string(error.what()).find(corner.name), std::string::npos) << error.what();
    }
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
    EXPECT_THROW(Options({"--workers", "0x3"}, {"workers"}).integer("workers", 0), Error);
}

TEST(Options, GivenTwiceIsAnError)
{
    EXPECT_NO_THROW(Options({"--c1", "5f", "--c2", "5f"}, {"c1", "c2"}));
    for (const std::vector<std::string>& args : std::vector<std::vector<std::string>>{
             {"--c1", "5f", "--c1", "6f"}, {"--c1", "5f", "--c2", "1f", "--c1", "5f"}, {"--bare", "--bare"}}) {
        try {
            Options(args, {"c1", "c2"}, {"bare"});
            ADD_FAILURE() << "a repeated option was taken";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find("--" + args[0].substr(2) + " is given twice"), std::string::npos)
                << error.what();
        }
    }
}
