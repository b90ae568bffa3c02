#pragma once

#include "device/law.h"

#include <string>
#include <vector>

namespace ec::device {

struct DeviceModel {
    std::string corner;
    std::string kitStamp;
    std::vector<DeviceKind> kinds;

    // Throws Error when the model holds no kind of that name.
    const DeviceKind& kind(const std::string& name) const;
};

// One `name value unit` line per parameter under '#' header lines (corner, kit, command).
std::string formatModelFile(const DeviceModel& model, const std::string& command);
void writeModelFile(const std::string& path, const DeviceModel& model, const std::string& command);

// A missing parameter, an unknown name, a bad number or a wrong unit throws Error with file:line.
DeviceModel parseModelFile(const std::string& text, const std::string& path);
DeviceModel readModelFile(const std::string& path);

}  // namespace ec::device
