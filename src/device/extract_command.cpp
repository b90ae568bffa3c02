#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/unequal_playback.h"
#include "report/unmet.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

namespace {

// Writes the report and the measured outcome of every kind, which `extractcalc pending` compares
// with signoff/pending.
void writeOutcomes(const device::ExtractResult& result, const std::string& buildDir, const std::string& suffix = "")
{
    const Corner& corner = result.corner;
    std::string reportPath = buildDir + "/reports/extract_" + corner.name + suffix + ".txt";
    makeDirectories(buildDir + "/reports");
    writeFileAtomic(reportPath,
                    device::formatReport(result) + device::formatUnequalReport(result.unequal, result.fitted));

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
    writeFileAtomic(buildDir + "/reports/unmet_extract_" + corner.name + suffix + ".txt", report::formatOutcomes(outcomes));
    std::printf("wrote %s\n", reportPath.c_str());
}

// The command as typed, for a model file's header. The worker count changes no law, so it stays out
// and the header does not depend on the machine.
std::string commandLine(const std::string& name, const std::vector<std::string>& args)
{
    std::string command = "extractcalc " + name;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--workers") {
            ++i;
            continue;
        }
        command += " " + args[i];
    }
    return command;
}

// The row of signoff/pending under which a fresh law that differs from its committed copy is listed
constexpr const char* kFreshLawRow = "host:fresh-law";

}  // namespace

// A run with --kinds extracts those kinds afresh beside the corner's model, and fails when a law
// differs from the committed one of the same kind, which CI's playback uses for the others.
int runExtract(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "workers", "kinds", "committed", "pending"});
    const Corner& corner = findCorner(options.text("corner", defaultCorner().name));
    bool subset = options.has("kinds");
    std::string committedPath = options.text("committed", "models/" + corner.name + ".model");
    device::DeviceModel committed;
    if (subset)
        committed = device::readModelFile(committedPath);

    device::ExtractOptions extractOptions;
    extractOptions.workers = options.integer("workers", 0);
    extractOptions.command = commandLine("extract", args);
    if (subset) {
        for (const std::string& name : split(options.text("kinds"), ','))
            extractOptions.kinds.push_back(trim(name));
        device::chosenKinds(device::cellKinds(extractOptions.buildDir), extractOptions.kinds);
    }

    device::ExtractResult result = device::extractCorner(corner, extractOptions);

    std::string suffix = subset ? ".subset" : "";
    std::string modelPath = extractOptions.buildDir + "/models/" + corner.name + suffix + ".model";
    makeDirectories(extractOptions.buildDir + "/models");
    device::writeModelFile(modelPath, result.model, extractOptions.command);
    std::printf("wrote %s\n", modelPath.c_str());
    writeOutcomes(result, extractOptions.buildDir, suffix);
    if (!subset)
        return 0;

    std::vector<std::string> differing = device::differingKinds(result.model, committed, corner);
    for (const std::string& line : differing)
        std::printf("fresh law differs: %s\n", line.c_str());
    if (!differing.empty()) {
        std::string what = std::to_string(differing.size()) + " freshly extracted kinds at " + corner.name +
                           " differ from " + committedPath;
        // The fit follows the last bits of ngspice's and libm's results, which differ between hosts
        std::string pendingPath = options.text("pending", "signoff/pending");
        if (!report::listed(report::parsePending(readFile(pendingPath), pendingPath), kFreshLawRow))
            throw Error(what + "; `make models` writes it again");
        std::printf("listed in %s as %s: %s\n", pendingPath.c_str(), kFreshLawRow, what.c_str());
        return 0;
    }
    std::printf("%zu freshly extracted kinds at %s equal %s\n", result.model.kinds.size(), corner.name.c_str(),
                committedPath.c_str());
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
