#pragma once

#include "device/law.h"

#include <map>
#include <string>
#include <vector>

namespace ec::device {

struct DeviceModel {
    std::string corner;
    std::string kitStamp;
    std::string codeHash;   // of the fitting code that wrote it
    std::vector<DeviceKind> kinds;
    // Kinds whose playback missed the bound in the extraction that wrote the file, with the figure
    std::map<std::string, std::string> missed;
    std::string path;       // the file it was read from, for errors
    int lines = 0;

    // Throws Error, with the file and its last line, when the model holds no kind of that name.
    const DeviceKind& kind(const std::string& name) const;
};

// One `name value unit` line per parameter under '#' header lines (corner, kit stamp, fitting code
// hash, command, and one `missed KIND figure` line per kind that missed). Stack kinds carry the law only, single devices the law and their capacitances.
std::string formatModelFile(const DeviceModel& model, const std::string& command);
void writeModelFile(const std::string& path, const DeviceModel& model, const std::string& command);

// A missing parameter, an unknown name, a bad number or a wrong unit throws Error with file:line.
DeviceModel parseModelFile(const std::string& text, const std::string& path);
DeviceModel readModelFile(const std::string& path);

// One line for each kind of `fresh` whose parameter lines differ from those of the same kind in
// `committed`, naming the first line that differs, or that `committed` lacks. Empty when every kind
// of `fresh` agrees with its committed copy byte for byte.
std::vector<std::string> differingKinds(const DeviceModel& fresh, const DeviceModel& committed);

// The names of `wanted` that the model lacks.
std::vector<std::string> missingKinds(const DeviceModel& model, const std::vector<std::string>& wanted);

}  // namespace ec::device
