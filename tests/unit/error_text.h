#pragma once

#include "core/error.h"

#include <functional>
#include <string>

// The message of the Error that `call` throws, or "no error" when it throws none.
inline std::string errorOf(const std::function<void()>& call)
{
    try {
        call();
    } catch (const ec::Error& error) {
        return error.what();
    }
    return "no error";
}
