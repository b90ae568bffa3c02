#include "core/text.h"

#include "core/error.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <atomic>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace ec {

std::string trim(const std::string& text)
{
    size_t begin = 0;
    size_t end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin])))
        ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1])))
        --end;
    return text.substr(begin, end - begin);
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(text);
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!text.empty() && text.back() == separator)
        parts.push_back("");
    return parts;
}

std::vector<std::string> splitWhitespace(const std::string& text)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (stream >> part)
        parts.push_back(part);
    return parts;
}

std::string toLower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool startsWith(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

double parseNumber(const std::string& field, const std::string& where)
{
    std::string text = trim(field);
    if (text.empty())
        throw Error(where + ": empty number");
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": bad number '" + text + "'");
    return value;
}

double parseSpiceNumber(const std::string& field, const std::string& where)
{
    std::string text = toLower(trim(field));
    if (text.empty())
        throw Error(where + ": empty number");
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": bad number '" + field + "'");
    std::string rest(end);
    double scale = 1.0;
    if (startsWith(rest, "meg"))
        scale = 1e6, rest = rest.substr(3);
    else if (!rest.empty()) {
        switch (rest[0]) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        case 'k': scale = 1e3; break;
        case 'g': scale = 1e9; break;
        case 't': scale = 1e12; break;
        default: scale = 0.0;
        }
        if (scale != 0.0)
            rest = rest.substr(1);
        else
            scale = 1.0;
    }
    for (char c : rest)
        if (!std::isalpha(static_cast<unsigned char>(c)))
            throw Error(where + ": bad number '" + field + "'");
    return value * scale;
}

std::string formatNumber(double value)
{
    char buffer[64];
    for (int precision = 6; precision <= 17; ++precision) {
        std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
        if (std::strtod(buffer, nullptr) == value)
            break;
    }
    return buffer;
}

std::string readFile(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + path);
    std::ostringstream contents;
    contents << stream.rdbuf();
    return contents.str();
}

bool fileExists(const std::string& path)
{
    std::error_code code;
    return std::filesystem::exists(path, code);
}

void makeDirectories(const std::string& path)
{
    std::error_code code;
    std::filesystem::create_directories(path, code);
    if (code)
        throw Error("cannot create " + path + ": " + code.message());
}

void writeFileAtomic(const std::string& path, const std::string& contents)
{
    std::filesystem::path target(path);
    if (target.has_parent_path())
        makeDirectories(target.parent_path().string());
    static std::atomic<unsigned> counter{0};
    std::string temporary = path + ".tmp" + std::to_string(::getpid()) + "." + std::to_string(counter++);
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        if (!stream)
            throw Error("cannot write " + temporary);
        stream << contents;
        stream.flush();
        if (!stream)
            throw Error("cannot write " + temporary);
    }
    std::error_code code;
    std::filesystem::rename(temporary, target, code);
    if (code)
        throw Error("cannot rename " + temporary + " to " + path + ": " + code.message());
}

}  // namespace ec
