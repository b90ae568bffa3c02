#include "cell/netlist.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/model_file.h"
#include "spice/digest.h"
#include "spice/runner.h"
#include "error_text.h"
#include "temporary_folder.h"
#include "timing/characterise.h"
#include "timing/unseen.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <unistd.h>

using namespace ec;

namespace ec {
int runCalibrate(const std::vector<std::string>& args);
int runVerify(const std::vector<std::string>& args);
int runLiberty(const std::vector<std::string>& args);
int runDelay(const std::vector<std::string>& args);
}

namespace {

cell::Subcircuit inverter(const std::string& nmosSize, const std::string& pmosSize = "w=1.12u l=0.13u ng=1")
{
    return cell::parseSubcircuit(".subckt made_up A Y VDD VSS\n"
                                 "MN0 Y A VSS VSS sg13_lv_nmos " + nmosSize + "\n"
                                 "MP0 Y A VDD VDD sg13_lv_pmos " + pmosSize + "\n"
                                 ".ends\n",
                                 "made_up", "made_up.spice");
}

// A model file with the current kit stamp and fitting code, laws left at their defaults.
std::string modelText(const std::string& corner, const std::string& kit, const std::string& code)
{
    device::DeviceModel model;
    model.corner = corner;
    model.kitStamp = kit;
    model.codeHash = code;
    for (const char* name : {"nmos", "pmos"}) {
        device::DeviceKind kind;
        kind.name = name;
        kind.type = device::parseKindName(name).type;
        model.kinds.push_back(kind);
    }
    return device::formatModelFile(model, "test");
}

// Runs in `folder` and returns to the project root afterwards, even on a failure.
class InFolder {
public:
    explicit InFolder(const std::string& folder) : root_(std::filesystem::current_path())
    {
        std::filesystem::current_path(folder);
    }
    ~InFolder() { std::filesystem::current_path(root_); }

private:
    std::filesystem::path root_;
};

}  // namespace

// The sweeps cover finger widths of 0.55 to 1.12 um and lengths of 0.13 and 0.26 um. The edges
// pass, a device just past either end of either range fails with its name, value and range, and a
// width of two fingers is judged per finger.
TEST(FittedGeometry, JustInsideAndPastTheSweeps)
{
    EXPECT_NO_THROW(timing::requireFittedGeometry(inverter("w=550.00n l=130.00n ng=1")));
    EXPECT_NO_THROW(timing::requireFittedGeometry(inverter("w=2.24u l=0.26u ng=2")));
    EXPECT_NO_THROW(timing::requireFittedGeometry(inverter("w=740n l=0.2u ng=1")));

    std::string message = errorOf([] { timing::requireFittedGeometry(inverter("w=540n l=0.13u ng=1")); });
    EXPECT_NE(message.find("MN0"), std::string::npos) << message;
    EXPECT_NE(message.find("0.54 um"), std::string::npos) << message;
    EXPECT_NE(message.find("0.55 to 1.12 um"), std::string::npos) << message;
    EXPECT_NE(message.find("made_up.spice:2"), std::string::npos) << message;

    EXPECT_THROW(timing::requireFittedGeometry(inverter("w=2.26u l=0.13u ng=2")), Error);
    EXPECT_THROW(timing::requireFittedGeometry(inverter("w=0.74u l=0.13u ng=1", "w=1.13u l=0.13u ng=1")), Error);
    message = errorOf([] { timing::requireFittedGeometry(inverter("w=0.74u l=0.27u ng=1")); });
    EXPECT_NE(message.find("length of 0.27 um"), std::string::npos) << message;
    EXPECT_NE(message.find("0.13 to 0.26 um"), std::string::npos) << message;
    EXPECT_THROW(timing::requireFittedGeometry(inverter("w=0.74u l=0.12u ng=1")), Error);
}

// The review's typo: w=740.00x for w=740.00n must never reach the calculator as 740 m.
TEST(FittedGeometry, GarbledWidthFails)
{
    EXPECT_THROW(timing::requireFittedGeometry(inverter("w=740.00x l=130.00n ng=1")), Error);
    EXPECT_THROW(inverter("w= l=130.00n ng=1"), Error);
}

// A model file written by another kit or another fitting code is refused wherever a command
// reads it, and a calibration file fitted on another model file is refused by every reader.
TEST(CornerInputs, StaleModelAndForeignCalibrationFail)
{
    std::string build = temporaryFolder("extractcalc-inputs");
    const std::string corner = "tt_1p20V_m40C";
    std::string modelPath = build + "/models/" + corner + ".model";
    makeDirectories(build + "/models");

    writeFileAtomic(modelPath, modelText(corner, "0123abcd", device::fitCodeHash()));
    std::string message = errorOf([&] { timing::loadCorner(corner, build); });
    EXPECT_NE(message.find("kit stamp 0123abcd"), std::string::npos) << message;
    writeFileAtomic(modelPath, modelText(corner, spice::kitStamp(), "4567ef"));
    message = errorOf([&] { timing::loadCorner(corner, build); });
    EXPECT_NE(message.find("fitting code 4567ef"), std::string::npos) << message;

    writeFileAtomic(modelPath, modelText(corner, spice::kitStamp(), device::fitCodeHash()));
    timing::CornerData data = timing::loadCorner(corner, build);
    EXPECT_EQ(data.modelHash, spice::sha256Hex(readFile(modelPath)));

    std::vector<timing::CalibrationRow> rows = {{"sg13g2_inv_1/A:Y/-/fall", {1.0, 1.0, 1.0, 0.0}, {}, 1.0}};
    std::string calibration = build + "/calibration/" + corner + ".cal";
    timing::writeCalibration(calibration, corner, rows, "test", data.modelHash);
    EXPECT_EQ(timing::loadCalibration(calibration, data).size(), 1u);

    timing::writeCalibration(calibration, corner, rows, "test", spice::sha256Hex("another model"));
    message = errorOf([&] { timing::loadCalibration(calibration, data); });
    EXPECT_NE(message.find(spice::sha256Hex("another model")), std::string::npos) << message;
    EXPECT_NE(message.find(data.modelHash), std::string::npos) << message;

    writeFileAtomic(calibration, "# corner " + corner + "\nsg13g2_inv_1/A:Y/-/fall 1 1 1 0 none 1\n");
    EXPECT_THROW(timing::loadCalibration(calibration, data), Error);
    std::filesystem::remove(calibration);
    EXPECT_THROW(timing::loadCalibration(calibration, data), Error);
    std::filesystem::remove_all(build);
}

TEST(SubsetPath, BesideTheCornersOwn)
{
    EXPECT_EQ(timing::subsetPath("build/calibration/tt_1p20V_27C.cal"), "build/calibration/tt_1p20V_27C.subset.cal");
    EXPECT_EQ(timing::subsetPath("build/liberty/unmet/extractcalc_ss_1p08V_m40C.lib"),
              "build/liberty/unmet/extractcalc_ss_1p08V_m40C.subset.lib");
    EXPECT_EQ(timing::subsetPath("run.d/outcome"), "run.d/outcome.subset");
}

namespace {

// A build folder for inv_1 at a corner with a committed model: the deck templates, the model, the
// netlist copies and a probe set of one lumped point a transition.
std::string probeFolder(const std::string& corner)
{
    const std::string cell = "sg13g2_inv_1";
    std::string root = std::filesystem::current_path().string();
    std::string folder = temporaryFolder("extractcalc-subset");
    std::filesystem::create_directory_symlink(root + "/spice", folder + "/spice");
    makeDirectories(folder + "/build/models");
    std::filesystem::copy_file(root + "/models/" + corner + ".model", folder + "/build/models/" + corner + ".model");
    std::string kit = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    for (const std::string& name : cell::coveredCells())
        writeFileAtomic(folder + "/build/netlists/" + name + ".spice", cell::readSubcircuit(kit, name).text);
    writeFileAtomic(folder + "/pending", "step:made-up    nothing of inv_1\n");

    writeFileAtomic(folder + "/probe/points.txt", cell + "/A:Y/-/fall p00 1e-10 lumped\n" + cell + "/A:Y/-/rise p00 1e-10 lumped\n");
    for (const char* edge : {"fall", "rise"}) {
        std::string key = cell + "/A:Y/-/" + edge;
        std::vector<timing::ArcPoint> points(1);
        points[0].slew = 1e-10;
        points[0].load.c1 = 3e-15;
        writeFileAtomic(folder + "/probe/" + timing::transitionFileStem(key) + ".spef", timing::unseenSpef(key, "Y", points));
        writeFileAtomic(folder + "/probe/" + timing::transitionFileStem(key) + ".sp", timing::unseenElements(key, points));
    }
    return folder;
}

// Bare factors for inv_1's two transitions, fitted on the probe folder's model, in the folder
// the caller runs in.
void writeProbeCalibration(const std::string& corner)
{
    timing::CornerData data = timing::loadCorner(corner);
    timing::writeCalibration("build/calibration/" + corner + ".cal", corner,
                             {{"sg13g2_inv_1/A:Y/-/fall", {}, {}, 1.0}, {"sg13g2_inv_1/A:Y/-/rise", {}, {}, 1.0}},
                             "test", data.modelHash);
}

}  // namespace

// A subset run writes beside the corner's own outputs and leaves them as they were: calibrate with
// --cells, verify on a probe set, and liberty with --cells, on inv_1 at a corner with a committed
// model. The verify probe holds one point, and the liberty run reads the subset's factors.
TEST(SubsetRuns, LeaveTheCornersOwnOutputs)
{
    const std::string corner = "tt_1p20V_m40C";
    const std::string cell = "sg13g2_inv_1";
    std::string folder = probeFolder(corner);

    // the corner's own outputs, which no subset run may touch
    const std::string own = "not a subset output\n";
    std::vector<std::string> owned = {"build/calibration/" + corner + ".cal",
                                      "build/reports/calibrate_" + corner + ".txt",
                                      "build/reports/verify_" + corner + ".txt",
                                      "build/liberty/extractcalc_" + corner + ".lib",
                                      "build/reports/liberty_" + corner + ".txt",
                                      "build/reports/unmet_liberty_" + corner + ".txt"};
    for (const std::string& path : owned)
        writeFileAtomic(folder + "/" + path, own);
    std::string verifyOutcome = "met extractcalc:liberty:" + cell + "/" + corner + "/present\n";
    writeFileAtomic(folder + "/build/reports/unmet_verify_" + corner + ".txt", verifyOutcome);
    writeFileAtomic(folder + "/build/reports/unmet_unequal_" + corner + ".txt", "met sg13g2_a21oi_1\n");

    {
        InFolder in(folder);
        std::string subsetCalibration = "build/calibration/" + corner + ".subset.cal";
        EXPECT_EQ(runCalibrate({"--corner", corner, "--cells", cell, "--workers", "2"}), 0);
        EXPECT_TRUE(fileExists(subsetCalibration));
        EXPECT_TRUE(fileExists("build/reports/calibrate_" + corner + ".subset.txt"));

        EXPECT_EQ(runVerify({"--corner", corner, "--cells", cell, "--set", "probe", "--pending", "pending",
                             "--calibration", subsetCalibration, "--workers", "2"}),
                  0);
        EXPECT_TRUE(fileExists("build/reports/unmet_verify_" + corner + ".subset.txt"));
        EXPECT_EQ(readFile("build/reports/unmet_verify_" + corner + ".txt"), verifyOutcome);

        EXPECT_EQ(runLiberty({"--corner", corner, "--cells", cell, "--pending", "pending", "--calibration",
                              subsetCalibration, "--workers", "2"}),
                  0);
        EXPECT_TRUE(fileExists("build/liberty/extractcalc_" + corner + ".subset.lib"));
        EXPECT_TRUE(fileExists("build/reports/unmet_liberty_" + corner + ".subset.txt"));

        // the corner's own factor file here holds no model hash, so reading it fails
        EXPECT_THROW(runLiberty({"--corner", corner, "--cells", cell, "--pending", "pending"}), Error);
        for (const std::string& path : owned)
            EXPECT_EQ(readFile(path), own) << path;
    }
    std::filesystem::remove_all(folder);
}

// Every input of the unseen gate is read before its first deck: a garbled SPEF of the second
// transition fails with its file and line, and no deck has run (the runner logs every run).
TEST(VerifyInputs, GarbledSpefFailsBeforeAnyDeck)
{
    const std::string corner = "tt_1p20V_m40C";
    std::string folder = probeFolder(corner);
    std::string spef = folder + "/probe/" + timing::transitionFileStem("sg13g2_inv_1/A:Y/-/rise") + ".spef";
    std::string text = readFile(spef);
    size_t at = text.find("1 dut:Y 3");
    ASSERT_NE(at, std::string::npos);
    writeFileAtomic(spef, text.replace(at, 9, "1 dut:Y 3x"));
    {
        InFolder in(folder);
        writeProbeCalibration(corner);
        std::string message = errorOf([&] {
            runVerify({"--corner", corner, "--cells", "sg13g2_inv_1", "--set", "probe", "--pending", "pending"});
        });
        EXPECT_NE(message.find("sg13g2_inv_1_A_Y___rise.spef:"), std::string::npos) << message;
        EXPECT_FALSE(fileExists("build/runs/cpu.log"));
        EXPECT_FALSE(fileExists("build/reports/verify_" + corner + ".subset.txt"));
    }
    std::filesystem::remove_all(folder);
}

// A sampled run reads the set's filed points, and without them it fails before any deck.
TEST(VerifyInputs, SampleWithoutFiledPointsFails)
{
    const std::string corner = "tt_1p20V_m40C";
    std::string folder = probeFolder(corner);
    {
        InFolder in(folder);
        writeProbeCalibration(corner);
        std::string message = errorOf([&] {
            runVerify({"--corner", corner, "--cells", "sg13g2_inv_1", "--set", "probe", "--pending", "pending",
                       "--sample"});
        });
        EXPECT_NE(message.find("probe/filed.txt"), std::string::npos) << message;
        EXPECT_FALSE(fileExists("build/runs/cpu.log"));
    }
    std::filesystem::remove_all(folder);
}

// A cell that a row leaves out at the corner is refused with its row, and --allow-unmet computes it
// all the same, saying so on its first line; the factors are read with their model hash checked.
TEST(DelayInputs, LeftOutCellOnlyOnRequest)
{
    const std::string corner = "tt_1p20V_m40C";
    std::string folder = probeFolder(corner);
    writeFileAtomic(folder + "/pending", "extractcalc:liberty:sg13g2_inv_1/" + corner + "/present    made-up miss\n");
    {
        InFolder in(folder);
        timing::CornerData data = timing::loadCorner(corner);
        std::string calibration = "build/calibration/" + corner + ".cal";
        timing::writeCalibration(calibration, corner, {{"sg13g2_inv_1/A:Y/-/fall", {}, {}, 1.0}}, "test",
                                 data.modelHash);
        std::vector<std::string> args = {"--corner", corner, "--cell", "sg13g2_inv_1", "--arc", "A:Y", "--edge",
                                         "fall", "--slew", "100p", "--c1", "5f", "--pending", "pending"};
        std::string message = errorOf([&] { runDelay(args); });
        EXPECT_NE(message.find("made-up miss"), std::string::npos) << message;
        EXPECT_NE(message.find("--allow-unmet"), std::string::npos) << message;

        args.push_back("--allow-unmet");
        testing::internal::CaptureStdout();
        int status = runDelay(args);
        std::string out = testing::internal::GetCapturedStdout();
        EXPECT_EQ(status, 0);
        EXPECT_EQ(out.rfind("not signed off: sg13g2_inv_1 at " + corner, 0), 0u) << out;
        EXPECT_NE(out.find("driving"), std::string::npos) << out;

        timing::writeCalibration(calibration, corner, {{"sg13g2_inv_1/A:Y/-/fall", {}, {}, 1.0}}, "test",
                                 spice::sha256Hex("another model"));
        EXPECT_THROW(runDelay(args), Error);
    }
    std::filesystem::remove_all(folder);
}
