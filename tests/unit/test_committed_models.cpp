#include "cell/netlist.h"
#include "cell/reduce.h"
#include "cell/unequal_stack.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/model_file.h"
#include "spice/runner.h"
#include "temporary_folder.h"
#include "timing/characterise.h"
#include "timing/unseen.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <set>

using namespace ec;

namespace {

// A build folder holding the netlist copies of the covered cells, as `extractcalc netlists` writes them.
std::string buildWithNetlists()
{
    std::string build = temporaryFolder("extractcalc-committed");
    makeDirectories(build + "/netlists");
    std::string kit = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    for (const std::string& name : cell::coveredCells())
        writeFileAtomic(build + "/netlists/" + name + ".spice", cell::readSubcircuit(kit, name).text);
    return build;
}

// One cell's transition keys and the kind that opens in each, on the committed model of
// tt_1p20V_m40C. The opening kind needs no law, so the paths of unequal levels take the default one.
struct CellOpening {
    std::vector<std::string> keys, opening;
};
CellOpening cellOpening(const std::string& cellName, const std::string& build)
{
    device::DeviceModel model = device::readModelFile("models/tt_1p20V_m40C.model");
    cell::DeviceKinds kinds;
    for (const device::DeviceKind& kind : model.kinds)
        kinds[kind.name] = kind;
    cell::CellAnalysis analysis = timing::loadCell(cellName, build);
    cell::UnequalLaws unequal;
    for (const cell::UnequalPath& path : cell::unequalPaths(analysis))
        unequal.push_back({path.cell, path.kind, path.stack.lower, path.stack.upper, {}});
    CellOpening result;
    for (const cell::Arc& arc : analysis.arcs) {
        result.keys.push_back(timing::transitionKey(cellName, arc));
        result.opening.push_back(timing::openingKind(cell::switchingPair(analysis, arc, kinds, unequal, 1.2), arc));
    }
    return result;
}

device::DeviceModel currentModel(const std::string& corner, const std::vector<std::string>& kinds)
{
    device::DeviceModel model;
    model.corner = corner;
    model.kitStamp = spice::kitStamp();
    model.codeHash = device::fitCodeHash();
    for (const std::string& name : kinds) {
        device::DeviceKind kind;
        kind.name = name;
        kind.type = device::parseKindName(name).type;
        model.kinds.push_back(kind);
    }
    return device::parseModelFile(device::formatModelFile(model, "test"), "committed.model");
}

std::string failureOf(const device::DeviceModel& model, const std::string& corner, const std::string& build)
{
    device::ExtractOptions options;
    options.buildDir = build;
    try {
        device::playbackModel(findCorner(corner), model, options, 4);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(CommittedModels, KindsOfTheCellCopies)
{
    std::string build = buildWithNetlists();
    EXPECT_EQ(device::cellKinds(build), (std::vector<std::string>{"nmos", "nmos2_1", "nmos2_2", "pmos", "pmos2_1",
                                                                   "pmos2_2", "pmos3_1", "pmos3_2", "pmos3_3"}));
    std::filesystem::remove(build + "/netlists/sg13g2_nor3_1.spice");
    EXPECT_THROW(device::cellKinds(build), Error);
    std::filesystem::remove_all(build);
}

// The header of a committed model must name the current kit and fitting code, and it must hold
// every kind that the cells switch through and the law of every path of unequal levels. Each check
// fails before any deck runs.
TEST(CommittedModels, StaleHeaderOrMissingKindFails)
{
    std::string build = buildWithNetlists();
    const std::string corner = "ss_1p08V_27C";
    std::vector<std::string> all = device::cellKinds(build);
    device::DeviceModel model = currentModel(corner, all);
    EXPECT_TRUE(device::staleHeader(model).empty());

    device::DeviceModel otherKit = model;
    otherKit.kitStamp = "0000";
    EXPECT_EQ(device::staleHeader(otherKit).size(), 1u);
    EXPECT_NE(failureOf(otherKit, corner, build).find("committed.model:2:"), std::string::npos);
    EXPECT_NE(failureOf(otherKit, corner, build).find("kit stamp 0000"), std::string::npos);

    device::DeviceModel otherCode = model;
    otherCode.codeHash = "1111";
    EXPECT_NE(failureOf(otherCode, corner, build).find("fitting code 1111"), std::string::npos);
    otherCode.kitStamp = "0000";
    EXPECT_EQ(device::staleHeader(otherCode).size(), 2u);

    std::vector<std::string> fewer = all;
    fewer.erase(std::find(fewer.begin(), fewer.end(), "pmos3_2"));
    std::string message = failureOf(currentModel(corner, fewer), corner, build);
    EXPECT_NE(message.find("committed.model:"), std::string::npos) << message;
    EXPECT_NE(message.find("pmos3_2"), std::string::npos) << message;

    // every kind but no law for a21oi_1's pull-up of unequal levels
    message = failureOf(model, corner, build);
    EXPECT_NE(message.find("committed.model:"), std::string::npos) << message;
    EXPECT_NE(message.find("no law sg13g2_a21oi_1:pmos2_2:unequal"), std::string::npos) << message;
    EXPECT_NE(message.find("`make models`"), std::string::npos) << message;

    EXPECT_NE(failureOf(model, "tt_1p20V_125C", build).find("not tt_1p20V_125C"), std::string::npos);
    EXPECT_THROW(findCorner("nokit_1p00V_27C"), Error);
    std::filesystem::remove_all(build);
}

TEST(CalibrationSample, FactorsJustInsideAndPastTwoPercent)
{
    timing::CalibrationRow committed{"cell/A:Y/-/fall", {1.0, 1.2, 0.8, 0.01}, {}, 1.0};
    timing::CalibrationRow fresh = committed;
    EXPECT_TRUE(timing::compareFactors(fresh, committed).empty());
    fresh.factors.kdrive = 1.0199;
    fresh.factors.km = 1.2 * 0.9801;
    fresh.factors.kout = 0.8 * 1.0199;
    fresh.factors.dvth = 0.01 - 0.00199;   // 2% of the 100 mV span is 2 mV
    EXPECT_TRUE(timing::compareFactors(fresh, committed).empty());
    fresh.factors.kdrive = 1.0201;
    EXPECT_EQ(timing::compareFactors(fresh, committed).size(), 1u);
    fresh.factors.km = 1.2 * 0.9799;
    fresh.factors.dvth = 0.01 + 0.00201;
    EXPECT_EQ(timing::compareFactors(fresh, committed).size(), 3u);
    // The share is of the committed value, so 1.0 against a committed 1.0201 lies inside it.
    EXPECT_EQ(timing::compareFactors(committed, fresh).size(), 2u);
}

TEST(CalibrationSample, OneTransitionForEveryOpeningKind)
{
    EXPECT_EQ(timing::sampleTransitions({"nmos", "pmos", "nmos", "pmos2_1", "pmos"}), (std::vector<size_t>{0, 1, 3}));
    EXPECT_EQ(timing::sampleTransitions({"pmos2_1", "nmos", "pmos2_1"}), (std::vector<size_t>{0, 1}));
    EXPECT_TRUE(timing::sampleTransitions({}).empty());
}

// The gate's sample adds every transition with filed points and every one a row names, once each.
TEST(GateSample, FiledAndNamedTransitionsJoinTheSample)
{
    std::vector<std::string> keys = {"c/A:Y/-/fall", "c/A:Y/-/rise", "c/B:Y/-/fall", "c/B:Y/-/rise"};
    std::vector<std::string> opening = {"nmos", "pmos2_1", "nmos", "pmos2_2"};
    auto none = [](const std::string&) { return false; };
    EXPECT_EQ(timing::gateSample(keys, opening, {}, none), (std::vector<size_t>{0, 1, 3}));
    EXPECT_EQ(timing::gateSample(keys, opening, {"c/B:Y/-/fall"}, none), (std::vector<size_t>{0, 1, 2, 3}));
    EXPECT_EQ(timing::gateSample(keys, opening, {"c/A:Y/-/rise"}, none), (std::vector<size_t>{0, 1, 3}));
    EXPECT_EQ(timing::gateSample(keys, opening, {}, [](const std::string& key) { return key == "c/B:Y/-/fall"; }),
              (std::vector<size_t>{0, 1, 2, 3}));
    EXPECT_THROW(timing::gateSample(keys, {"nmos"}, {}, none), Error);
}

// The sample at the corners CI does not calibrate in full must open every kind that the written
// cells switch through, as the reduction finds them.
TEST(CalibrationSample, OpensEveryKindOfTheBuiltCells)
{
    std::string build = buildWithNetlists();
    std::vector<std::string> opening;
    std::set<std::string> switched;
    for (const std::string& name : timing::builtCells()) {
        for (const std::string& kind : cell::switchedKinds(timing::loadCell(name, build)))
            switched.insert(kind);
        CellOpening cell = cellOpening(name, build);
        opening.insert(opening.end(), cell.opening.begin(), cell.opening.end());
    }
    std::set<std::string> sampled;
    for (size_t index : timing::sampleTransitions(opening))
        sampled.insert(opening.at(index));
    EXPECT_EQ(sampled, switched);
    std::filesystem::remove_all(build);
}

// Every transition with points in the committed filed.txt is run by the gate's sample at
// tt_1p20V_m40C, as by the sample at every corner CI does not gate in full.
TEST(GateSample, SampledCornersRunTheFiledPoints)
{
    std::string build = buildWithNetlists();
    std::string filedPath = "tests/cases/unseen/filed.txt";
    std::vector<std::string> filed = timing::filedTransitions(timing::parseFiledPoints(readFile(filedPath), filedPath));
    ASSERT_FALSE(filed.empty());

    std::set<std::string> run;
    for (const std::string& name : timing::builtCells()) {
        CellOpening cell = cellOpening(name, build);
        for (size_t index : timing::gateSample(cell.keys, cell.opening, filed, [](const std::string&) { return false; }))
            run.insert(cell.keys[index]);
    }
    for (const std::string& key : filed)
        EXPECT_TRUE(run.count(key)) << key;
    std::filesystem::remove_all(build);
}

TEST(CalibrationSample, ModelHashOfTheHeader)
{
    std::string folder = temporaryFolder("extractcalc-calibration");
    std::string path = folder + "/c.cal";
    timing::writeCalibration(path, "tt_1p20V_27C", {{"cell/A:Y/-/fall", {1.0, 1.0, 1.0, 0.0}, {}, 1.0}},
                             "extractcalc calibrate", "abc123");
    EXPECT_EQ(timing::calibrationModelHash(path), "abc123");
    EXPECT_EQ(timing::readCalibration(path).size(), 1u);
    writeFileAtomic(path, "# corner tt_1p20V_27C\ncell/A:Y/-/fall 1 1 1 0 none 1\n");
    EXPECT_THROW(timing::calibrationModelHash(path), Error);
    std::filesystem::remove_all(folder);
}

// A cell whose arcs switch through a kind that missed its bound is left out of the library with
// the kind and its figure; either side of the pair counts.
TEST(MissedKinds, EitherSideOfThePair)
{
    device::DeviceModel model;
    model.path = "models/ss_1p08V_m40C.model";
    model.missed["pmos3_1"] = "1.100 of the bound (+3.30% of Id) at w=0.55u l=0.13u vgs=0.66 vds=0.06";
    cell::SwitchingPair pair;
    pair.pullDownKind.name = "nmos";
    pair.pullUpKind.name = "pmos3_1";
    std::vector<std::string> lines = timing::missedKinds(pair, model);
    ASSERT_EQ(lines.size(), 1u);
    EXPECT_NE(lines[0].find("pmos3_1 misses its bound in models/ss_1p08V_m40C.model: 1.100"), std::string::npos) << lines[0];
    std::swap(pair.pullDownKind.name, pair.pullUpKind.name);
    EXPECT_EQ(timing::missedKinds(pair, model).size(), 1u);
    pair.pullDownKind.name = "nmos2_1";
    pair.pullUpKind.name = "pmos";
    EXPECT_TRUE(timing::missedKinds(pair, model).empty());
}

// The parts of an inner node path and the unequal law of a path count as well, each named once.
TEST(MissedKinds, InnerPartsAndDerivedLaws)
{
    device::DeviceModel model;
    model.path = "models/tt_1p20V_m40C.model";
    model.missed["pmos2_1"] = "1.05 of the bound";
    cell::SwitchingPair pair;
    pair.pullDownKind.name = "nmos";
    pair.pullUpKind.name = "pmos3_1";
    cell::InnerNode inner;
    inner.lowerKind.name = "pmos2_1";
    inner.upperKind.name = "pmos";
    pair.pullUpInner = inner;
    std::vector<std::string> lines = timing::missedKinds(pair, model);
    ASSERT_EQ(lines.size(), 1u);
    EXPECT_NE(lines[0].find("pmos2_1 misses"), std::string::npos) << lines[0];

    pair.pullUpInner.reset();
    EXPECT_TRUE(timing::missedKinds(pair, model).empty());
    pair.derivedFrom = {"pmos", "pmos2_1"};
    EXPECT_EQ(timing::missedKinds(pair, model).size(), 1u);
    pair.pullUpInner = inner;
    EXPECT_EQ(timing::missedKinds(pair, model).size(), 1u);

    model.missed["sg13g2_a21oi_1:pmos2_2:unequal"] = "1.02 of the bound";
    pair.pullUpInner.reset();
    pair.derivedFrom = {"sg13g2_a21oi_1:pmos2_2:unequal"};
    lines = timing::missedKinds(pair, model);
    ASSERT_EQ(lines.size(), 1u);
    EXPECT_NE(lines[0].find("sg13g2_a21oi_1:pmos2_2:unequal misses its bound"), std::string::npos) << lines[0];
}

// CI extracts a fixed subset of the kinds afresh. An unknown kind or one named twice is an error,
// and the subset keeps the order of the full list.
TEST(CommittedModels, ChosenKindsOfASubsetExtraction)
{
    std::vector<std::string> all = {"nmos", "nmos2_1", "pmos", "pmos3_1"};
    EXPECT_EQ(device::chosenKinds(all, {}), all);
    EXPECT_EQ(device::chosenKinds(all, {"pmos", "nmos"}), (std::vector<std::string>{"nmos", "pmos"}));
    EXPECT_THROW(device::chosenKinds(all, {"nmos3_1"}), Error);
    EXPECT_THROW(device::chosenKinds(all, {"nmos", "nmos"}), Error);
    EXPECT_THROW(device::chosenKinds(all, {""}), Error);
}
