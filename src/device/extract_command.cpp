#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/extract.h"
#include "report/unmet.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

namespace {

// Writes the report and the measured outcome of every kind, which `extractcalc pending` compares
// with signoff/pending.
void writeOutcomes(const device::ExtractResult& result, const std::string& buildDir)
{
    const Corner& corner = result.corner;
    std::string reportPath = buildDir + "/reports/extract_" + corner.name + ".txt";
    makeDirectories(buildDir + "/reports");
    writeFileAtomic(reportPath, device::formatReport(result));

    std::vector<report::Outcome> outcomes;
    for (const device::KindResult& kind : result.kinds) {
        device::PointError worst = device::worstError(kind.playback.spice);
        device::PointError own = device::worstError(kind.playback.own);
        if (own.ratio > worst.ratio)
            worst = own;
        std::string key = "device:" + kind.spec.name + "/" + corner.name;
        std::string reason;
        if (!kind.lawMet) {
            char text[256];
            std::snprintf(text, sizeof text, "current law worst %.2f%% at %s (%.2f of the bound)%s", worst.percent,
                          worst.where.c_str(), worst.ratio, result.fitted ? "" : ", committed law played back");
            reason = text;
        }
        if (!kind.chargeMet)
            reason += std::string(reason.empty() ? "" : ", ") + "charge error above 3%";
        outcomes.push_back({key, reason.empty(), reason});
        if (!reason.empty())
            std::printf("unmet %s %s\n", key.c_str(), reason.c_str());
    }
    writeFileAtomic(buildDir + "/reports/unmet_extract_" + corner.name + ".txt", report::formatOutcomes(outcomes));
    std::printf("wrote %s\n", reportPath.c_str());
}

std::string commandLine(const std::string& name, const std::vector<std::string>& args)
{
    std::string command = "extractcalc " + name;
    for (const std::string& arg : args)
        command += " " + arg;
    return command;
}

}  // namespace

int runExtract(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "workers"});
    const Corner& corner = findCorner(options.text("corner", defaultCorner().name));

    device::ExtractOptions extractOptions;
    extractOptions.workers = options.integer("workers", 0);
    extractOptions.command = commandLine("extract", args);

    device::ExtractResult result = device::extractCorner(corner, extractOptions);

    std::string modelPath = extractOptions.buildDir + "/models/" + corner.name + ".model";
    makeDirectories(extractOptions.buildDir + "/models");
    device::writeModelFile(modelPath, result.model, extractOptions.command);
    std::printf("wrote %s\n", modelPath.c_str());
    writeOutcomes(result, extractOptions.buildDir);
    return 0;
}

// The committed model of a corner that CI does not extract: its header must name the current kit
// and fitting code, and its laws are played back at a fixed subset of the points the fit left out.
// The file is then copied into the build for calibration and Liberty.
int runPlayback(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "workers", "models", "stride"});
    const Corner& corner = findCorner(options.text("corner", defaultCorner().name));
    std::string path = options.text("models", "models/" + corner.name + ".model");
    int stride = options.integer("stride", 4);

    device::ExtractOptions extractOptions;
    extractOptions.workers = options.integer("workers", 0);
    extractOptions.command = commandLine("playback", args);

    device::DeviceModel model = device::readModelFile(path);
    device::ExtractResult result = device::playbackModel(corner, model, extractOptions, stride);

    std::string modelPath = extractOptions.buildDir + "/models/" + corner.name + ".model";
    makeDirectories(extractOptions.buildDir + "/models");
    writeFileAtomic(modelPath, readFile(path));
    std::printf("copied %s to %s\n", path.c_str(), modelPath.c_str());
    writeOutcomes(result, extractOptions.buildDir);
    return 0;
}

}  // namespace ec
