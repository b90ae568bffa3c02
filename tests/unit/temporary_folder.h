#pragma once

#include "core/error.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>
#include <vector>

// A folder of its own under the test temporary directory, for a build or run folder.
inline std::string temporaryFolder(const std::string& prefix)
{
    std::string pattern = testing::TempDir() + prefix + "-XXXXXX";
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!::mkdtemp(buffer.data()))
        throw ec::Error("cannot create a temporary folder");
    return buffer.data();
}
