#include "cell/netlist.h"
#include "cell/reduce.h"
#include "cell/unequal_stack.h"
#include "core/error.h"
#include "core/text.h"
#include "parasitics/moments.h"
#include "parasitics/rc_network.h"
#include "parasitics/spef.h"
#include "timing/characterise.h"
#include "timing/unseen.h"
#include "timing/verify.h"
#include "error_text.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <set>

using namespace ec;
using namespace ec::timing;

namespace {

const std::string kSet = "tests/cases/unseen";

// Kinds with names only: the drive multiple needs the pair's geometry, not its laws.
cell::DeviceKinds namedKinds()
{
    cell::DeviceKinds kinds;
    for (const char* name : {"nmos", "pmos", "nmos2_1", "nmos2_2", "pmos2_1", "pmos2_2", "pmos3_1", "pmos3_2", "pmos3_3"}) {
        kinds[name].name = name;
        kinds[name].type = device::parseKindName(name).type;
    }
    return kinds;
}

// The cell's paths of unequal levels with default laws, for the same reason.
cell::UnequalLaws namedUnequal(const cell::CellAnalysis& analysis)
{
    cell::UnequalLaws laws;
    for (const cell::UnequalPath& path : cell::unequalPaths(analysis))
        laws.push_back({path.cell, path.kind, path.stack.lower, path.stack.upper, {}});
    return laws;
}

PiLoad literalLoad(const std::string& text, const std::string& id)
{
    size_t start = text.find(".subckt load_" + id + " ");
    size_t end = text.find(".ends", start);
    PiLoad load;
    for (const std::string& line : split(text.substr(start, end - start), '\n')) {
        std::vector<std::string> fields = splitWhitespace(line);
        if (fields.size() != 4 || fields[0] == ".subckt")
            continue;
        double value = parseNumber(fields[3], id);
        (fields[0] == "c1" ? load.c1 : fields[0] == "r1" ? load.r : load.c2) = value;
    }
    return load;
}

}  // namespace

// Every committed unseen point lies at least 10% from every training point in some axis, and
// each transition holds the four corners of the range, a shielded π and three points of the band
// of moderate slews into light loads (DR-27).
TEST(UnseenSet, OffTheTrainingPointsWithCornersAShieldedPiAndTheBand)
{
    std::vector<UnseenEntry> list = parseUnseenList(readFile(kSet + "/points.txt"), kSet + "/points.txt");
    std::vector<FiledPoint> filed = parseFiledPoints(readFile(kSet + "/filed.txt"), kSet + "/filed.txt");
    std::string kit = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    cell::DeviceKinds kinds = namedKinds();
    std::set<std::string> transitions;
    for (const std::string& cellName : builtCells()) {
        cell::CellAnalysis analysis = cell::analyzeCell(cell::readSubcircuit(kit, cellName));
        for (const cell::Arc& arc : analysis.arcs) {
            std::string key = transitionKey(cellName, arc);
            transitions.insert(key);
            double drive = driveMultiple(cell::switchingPair(analysis, arc, kinds, namedUnequal(analysis), 1.2));
            std::vector<ArcPoint> training = trainingPoints(drive, kTrainingSeed);
            std::string elements = readFile(kSet + "/" + transitionFileStem(key) + ".sp");
            int corners = 0, shielded = 0, lumped = 0, pi = 0, band = 0;
            for (const UnseenEntry& entry : list) {
                if (entry.transition != key)
                    continue;
                ArcPoint point{entry.slew, literalLoad(elements, entry.id)};
                EXPECT_FALSE(nearTraining(point, training)) << key << " " << entry.id;
                (entry.pi ? pi : lumped) += 1;
                bool slewEnd = point.slew == kMinSlew || point.slew == kMaxSlew;
                bool loadEnd = std::abs(point.load.c1 - kMinLoad) < 1e-21 ||
                               std::abs(point.load.c1 - kMaxLoad * drive) < 1e-21 * drive;
                corners += !entry.pi && slewEnd && loadEnd;
                shielded += entry.pi && point.load.c1 < 2e-15 && point.load.r > 3e3 && point.load.c2 > 200e-15;
                band += inBand(point, drive);
            }
            int filedLumped = 0, filedPi = 0;
            for (const FiledPoint& entry : filed)
                if (entry.transition == key)
                    (entry.point.load.r > 0.0 ? filedPi : filedLumped) += 1;
            EXPECT_EQ(lumped, 8 + kBandPoints + filedLumped) << key;
            EXPECT_EQ(pi, 8 + filedPi) << key;
            EXPECT_EQ(corners, 4) << key;
            EXPECT_GE(shielded, 1) << key;
            EXPECT_GE(band, 3) << key;
        }
    }
    for (const UnseenEntry& entry : list)
        EXPECT_TRUE(transitions.count(entry.transition)) << entry.transition;
}

// The committed files are those that the generator writes today, point for point, so the band
// points were appended and no earlier point moved.
TEST(UnseenSet, CommittedFilesAreTheGeneratorsOwn)
{
    std::vector<UnseenEntry> list = parseUnseenList(readFile(kSet + "/points.txt"), kSet + "/points.txt");
    std::vector<FiledPoint> filed = parseFiledPoints(readFile(kSet + "/filed.txt"), kSet + "/filed.txt");
    std::string kit = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    cell::DeviceKinds kinds = namedKinds();
    size_t listed = 0;
    for (const std::string& cellName : builtCells()) {
        cell::CellAnalysis analysis = cell::analyzeCell(cell::readSubcircuit(kit, cellName));
        for (const cell::Arc& arc : analysis.arcs) {
            std::string key = transitionKey(cellName, arc);
            double drive = driveMultiple(cell::switchingPair(analysis, arc, kinds, namedUnequal(analysis), 1.2));
            std::vector<ArcPoint> points = transitionUnseenPoints(key, drive, filed);
            std::string stem = kSet + "/" + transitionFileStem(key);
            EXPECT_EQ(readFile(stem + ".spef"), unseenSpef(key, arc.output, points)) << key;
            EXPECT_EQ(readFile(stem + ".sp"), unseenElements(key, points)) << key;
            for (size_t i = 0; i < points.size(); ++i) {
                auto entry = std::find_if(list.begin(), list.end(), [&](const UnseenEntry& e) {
                    return e.transition == key && e.id == pointId(i);
                });
                ASSERT_NE(entry, list.end()) << key << " " << pointId(i);
                EXPECT_EQ(entry->slew, points[i].slew) << key << " " << pointId(i);
                EXPECT_EQ(entry->pi, points[i].load.r > 0.0) << key << " " << pointId(i);
                ++listed;
            }
        }
    }
    EXPECT_EQ(listed, list.size());
}

// The band's edges, just inside and just past, and a π is never a band point.
TEST(UnseenSet, BandEdges)
{
    ArcPoint point;
    point.slew = kBandMinSlew;
    point.load.c1 = kMinLoad;
    EXPECT_TRUE(inBand(point, 1.0));
    point.slew = kBandMinSlew * 0.999;
    EXPECT_FALSE(inBand(point, 1.0));
    point.slew = kBandMaxSlew * 1.001;
    EXPECT_FALSE(inBand(point, 1.0));
    point.slew = kBandMaxSlew;
    point.load.c1 = 2e-15 * 8.0;
    EXPECT_TRUE(inBand(point, 8.0));
    EXPECT_FALSE(inBand(point, 7.9));
    point.load.c1 = kMinLoad * 0.999;
    EXPECT_FALSE(inBand(point, 1.0));
    point.load.c1 = 1e-15;
    point.load.r = 100.0;
    point.load.c2 = 1e-15;
    EXPECT_FALSE(inBand(point, 1.0));
    EXPECT_THROW(bandPoints(0.2, {}, kBandSeed), Error);
}

// The band draws keep 10% from the training points, repeat with their seed, and stay in the band.
TEST(UnseenSet, BandDrawsRepeatAndStayInTheBand)
{
    std::vector<ArcPoint> training = trainingPoints(2.0, kTrainingSeed);
    std::vector<ArcPoint> first = bandPoints(2.0, training, 7u);
    std::vector<ArcPoint> second = bandPoints(2.0, training, 7u);
    ASSERT_EQ(first.size(), static_cast<size_t>(kBandPoints));
    for (size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew, second[i].slew);
        EXPECT_EQ(first[i].load.c1, second[i].load.c1);
        EXPECT_TRUE(inBand(first[i], 2.0));
        EXPECT_FALSE(nearTraining(first[i], training));
    }
}

// One π read from its KOHM file against its literal twin in ohms (DR-02): nand2_2 A falling, the
// shielded point, whose literal lines give R, C1 and C2 exactly.
TEST(UnseenSet, KohmSpefAgainstItsLiteralTwin)
{
    std::string stem = kSet + "/" + transitionFileStem("sg13g2_nand2_2/A:Y/B=1/fall");
    parasitics::Spef spef = parasitics::readSpef(stem + ".spef");
    PiLoad literal = literalLoad(readFile(stem + ".sp"), "p08");
    parasitics::NetMoments moments = parasitics::computeMoments(parasitics::buildNetwork(spef.net("p08")));
    PiLoad read = parasitics::piModel(moments.admittance, "p08");
    EXPECT_NEAR(read.r, literal.r, 1e-6 * literal.r);
    EXPECT_NEAR(read.c1, literal.c1, 1e-6 * literal.c1);
    EXPECT_NEAR(read.c2, literal.c2, 1e-6 * literal.c2);
    EXPECT_GT(literal.r, 3e3);
}

TEST(UnseenSet, GarbledOrRepeatedListFails)
{
    EXPECT_THROW(parseUnseenList("a/b p00 1e-11 lumped\na/b p00 2e-11 pi\n", "list"), Error);
    EXPECT_THROW(parseUnseenList("a/b p00 1e-11 shunt\n", "list"), Error);
    EXPECT_THROW(parseUnseenList("a/b p00 fast lumped\n", "list"), Error);
    EXPECT_THROW(parseUnseenList("# nothing\n", "list"), Error);
    try {
        parseUnseenList("# header\na/b p00 1e-11 lumped\na/b p01\n", "list");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("list:3:"), std::string::npos) << error.what();
    }
}

TEST(UnseenGate, JustInsideAndPastTheAllowance)
{
    // 5% of 100 ps is 5 ps, above 2 ps
    EXPECT_LT(compareFigure(104.99e-12, 100e-12, "x").ratio, 1.0);
    EXPECT_GT(compareFigure(105.01e-12, 100e-12, "x").ratio, 1.0);
    EXPECT_GT(compareFigure(94.99e-12, 100e-12, "x").ratio, 1.0);
    // 2 ps where that is larger than 5%: 10 ps gives 0.5 ps by percent
    EXPECT_LT(compareFigure(11.99e-12, 10e-12, "x").ratio, 1.0);
    EXPECT_GT(compareFigure(12.01e-12, 10e-12, "x").ratio, 1.0);
    EXPECT_THROW(compareFigure(std::nan(""), 10e-12, "x"), Error);
    EXPECT_THROW(compareFigure(10e-12, std::numeric_limits<double>::infinity(), "x"), Error);
}

TEST(UnseenGate, WorstPointInBothOrders)
{
    PointResult small, large;
    small.id = "small";
    large.id = "large";
    small.figures[0] = compareFigure(101e-12, 100e-12, "x");
    small.figures[1] = compareFigure(50e-12, 50e-12, "x");
    large.figures[0] = compareFigure(100e-12, 100e-12, "x");
    large.figures[1] = compareFigure(60e-12, 50e-12, "x");
    EXPECT_EQ(worstPoint({small, large}).id, "large");
    EXPECT_EQ(worstPoint({large, small}).id, "large");
    EXPECT_EQ(large.worstFigure(), 1);
    // a lumped point's far figures are not counted
    small.figures[3].ratio = 9.0;
    EXPECT_EQ(worstPoint({small, large}).id, "large");
    small.pi = true;
    EXPECT_EQ(worstPoint({large, small}).id, "small");
    EXPECT_THROW(worstPoint({}), Error);
}

// A cell that is not built yet is named with its row of the pending list, not reported as an
// unknown arc; a built cell passes, and a cell with no row or no list at all is an error too.
TEST(UnbuiltCell, NamesItsPendingRow)
{
    std::string folder = temporaryFolder("extractcalc-unbuilt");
    std::string pending = folder + "/pending";
    writeFileAtomic(pending, "extractcalc:liberty:sg13g2_mux2_1/*/present    not built yet: mux2_1 is a chain of stages\n"
                             "step:stage-chains    buf_8 and mux2_1 as chains\n");
    EXPECT_NO_THROW(requireBuilt("sg13g2_inv_1", pending));
    EXPECT_NO_THROW(requireBuilt("sg13g2_nor3_1", pending));
    try {
        requireBuilt("sg13g2_mux2_1", pending);
        ADD_FAILURE() << "no error for an unbuilt cell";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("extractcalc:liberty:sg13g2_mux2_1/*/present"), std::string::npos) << message;
        EXPECT_NE(message.find("line 1"), std::string::npos) << message;
    }
    try {
        requireBuilt("sg13g2_buf_8", pending);
        ADD_FAILURE() << "no error for an unbuilt cell without a row";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("has no row"), std::string::npos) << error.what();
    }
    EXPECT_THROW(requireBuilt("sg13g2_mux2_1", folder + "/missing"), Error);
    std::filesystem::remove_all(folder);
}

// The worst point of one figure, in both orders; the far figures count only on π points.
TEST(UnseenGate, WorstPointOfOneFigure)
{
    PointResult lumped, pi;
    lumped.id = "lumped";
    pi.id = "pi";
    pi.pi = true;
    lumped.figures[1] = compareFigure(53e-12, 50e-12, "x");
    pi.figures[1] = compareFigure(52e-12, 50e-12, "x");
    lumped.figures[2].ratio = 9.0;
    pi.figures[2] = compareFigure(101e-12, 100e-12, "x");
    EXPECT_EQ(worstPointOf({lumped, pi}, 1).id, "lumped");
    EXPECT_EQ(worstPointOf({pi, lumped}, 1).id, "lumped");
    EXPECT_EQ(worstPointOf({lumped, pi}, 2).id, "pi");
    EXPECT_EQ(worstPointOf({pi, lumped}, 2).id, "pi");
    EXPECT_THROW(worstPointOf({lumped}, 3), Error);
    EXPECT_THROW(worstPointOf({}, 0), Error);
}

// Filed points follow the drawn ones in the order filed, and only on their own transition.
TEST(FiledPoints, AppendedToTheirTransitionOnly)
{
    const std::string key = "sg13g2_nor3_1/A:Y/B=0,C=0/rise";
    std::vector<FiledPoint> filed = parseFiledPoints(key + " 1.2e-9 0.52e-15\n" + key + " 0.9e-9 0.6e-15 2e3 40e-15\n" +
                                                         "sg13g2_inv_1/A:Y/-/rise 1.2e-9 0.52e-15\n",
                                                     "filed.txt");
    std::vector<ArcPoint> drawn = transitionUnseenPoints(key, 1.0, {});
    std::vector<ArcPoint> points = transitionUnseenPoints(key, 1.0, filed);
    ASSERT_EQ(points.size(), drawn.size() + 2);
    for (size_t i = 0; i < drawn.size(); ++i)
        EXPECT_EQ(points[i].slew, drawn[i].slew);
    EXPECT_EQ(points[drawn.size()].slew, 1.2e-9);
    EXPECT_EQ(points[drawn.size()].load.r, 0.0);
    EXPECT_EQ(points[drawn.size() + 1].load.r, 2e3);
    EXPECT_EQ(points[drawn.size() + 1].load.c2, 40e-15);
    EXPECT_EQ(filedTransitions(filed), (std::vector<std::string>{key, "sg13g2_inv_1/A:Y/-/rise"}));
    EXPECT_TRUE(parseFiledPoints("# comments only\n\n", "filed.txt").empty());
}

// A garbled line, a point filed twice, a load that is not a lumped C or a whole π, and a point
// outside the tables' range or near a training point all fail with the file and line.
TEST(FiledPoints, GarbledOrOutsideFails)
{
    const std::string key = "sg13g2_nor3_1/A:Y/B=0,C=0/rise";
    EXPECT_NE(errorOf([&] { parseFiledPoints(key + " 1e-9\n", "f.txt"); }).find("f.txt:1"), std::string::npos);
    EXPECT_NE(errorOf([&] { parseFiledPoints(key + " 1e-9 0.5e-15 1e3\n", "f.txt"); }).find("f.txt:1"), std::string::npos);
    EXPECT_NE(errorOf([&] { parseFiledPoints("#\n" + key + " 1e-9 half\n", "f.txt"); }).find("f.txt:2"), std::string::npos);
    EXPECT_NE(errorOf([&] { parseFiledPoints(key + " 1e-9 0\n", "f.txt"); }).find("f.txt:1"), std::string::npos);
    EXPECT_NE(errorOf([&] { parseFiledPoints(key + " 1e-9 1e-15 0 5e-15\n", "f.txt"); }).find("f.txt:1"), std::string::npos);
    EXPECT_NE(errorOf([&] { parseFiledPoints(key + " 1e-9 1e-15\n" + key + " 1.0e-9 1e-15\n", "f.txt"); }).find("f.txt:2"),
              std::string::npos);
    EXPECT_THROW(readFile("tests/cases/unseen/no_such_filed.txt"), Error);

    auto appended = [&](double slew, double c1) {
        std::vector<FiledPoint> filed = {{key, {slew, {c1, 0.0, 0.0}}, "f.txt:7"}};
        return errorOf([&] { transitionUnseenPoints(key, 1.0, filed); });
    };
    EXPECT_EQ(appended(kMaxSlew, kMinLoad), "no error");
    EXPECT_EQ(appended(kMinSlew, kMaxLoad), "no error");
    EXPECT_NE(appended(kMaxSlew * 1.001, 1e-15).find("f.txt:7"), std::string::npos);
    EXPECT_NE(appended(kMinSlew * 0.999, 1e-15).find("f.txt:7"), std::string::npos);
    EXPECT_NE(appended(1e-9, kMinLoad * 0.999).find("f.txt:7"), std::string::npos);
    EXPECT_NE(appended(1e-9, kMaxLoad * 1.001).find("f.txt:7"), std::string::npos);
    ArcPoint training = trainingPoints(1.0, kTrainingSeed).front();
    EXPECT_NE(appended(training.slew * 1.05, training.load.c1 * 0.95).find("not unseen"), std::string::npos);
}
