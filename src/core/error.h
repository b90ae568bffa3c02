#pragma once

#include <stdexcept>
#include <string>

namespace ec {

// Every failure the tool reports goes through this type, so main can print it and exit non-zero.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace ec
