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

namespace {

// Length of the plain decimal number that starts `text`: an optional sign, digits with an optional
// point, and an optional exponent. Zero when it starts with none. strtod alone would also take hex,
// inf and nan.
size_t decimalLength(const std::string& text)
{
    auto digit = [&](size_t i) { return i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])); };
    size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;
    size_t digits = 0;
    for (; digit(i); ++i)
        ++digits;
    if (i < text.size() && text[i] == '.')
        for (++i; digit(i); ++i)
            ++digits;
    if (digits == 0)
        return 0;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        size_t exponent = i + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-'))
            ++exponent;
        if (digit(exponent)) {
            while (digit(exponent))
                ++exponent;
            i = exponent;
        }
    }
    return i;
}

double decimalValue(const std::string& number, const std::string& field, const std::string& where)
{
    errno = 0;
    double value = std::strtod(number.c_str(), nullptr);
    if (errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": bad number '" + field + "'");
    return value;
}

struct Scale {
    const char* name;
    double factor;
};

// meg before m
constexpr Scale kScales[] = {{"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                             {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};

// Farad, metre and ampere are taken only after a scale: alone, f and m are scales themselves, and
// ngspice reads a as atto.
constexpr const char* kUnits[] = {"s", "ohm", "v", "hz"};
constexpr const char* kScaledUnits[] = {"f", "m", "a"};

}  // namespace

std::string spiceSuffixes()
{
    return "a scale f p n u m k meg g t, then a unit s ohm v hz, or f m a after a scale (5f, 5ff, 1k, 1kohm, "
           "0.13um), in any case";
}

double parseNumber(const std::string& field, const std::string& where)
{
    std::string text = trim(field);
    if (text.empty())
        throw Error(where + ": empty number");
    if (decimalLength(text) != text.size())
        throw Error(where + ": bad number '" + text + "'");
    return decimalValue(text, text, where);
}

double parseSpiceNumber(const std::string& field, const std::string& where)
{
    std::string text = toLower(trim(field));
    if (text.empty())
        throw Error(where + ": empty number");
    size_t length = decimalLength(text);
    if (length == 0)
        throw Error(where + ": bad number '" + field + "'");
    double value = decimalValue(text.substr(0, length), field, where);

    std::string rest = text.substr(length);
    double scale = 1.0;
    bool scaled = false;
    for (const Scale& entry : kScales)
        if (startsWith(rest, entry.name)) {
            scale = entry.factor;
            scaled = true;
            rest = rest.substr(std::string(entry.name).size());
            break;
        }
    bool unit = rest.empty();
    for (const char* name : kUnits)
        unit = unit || rest == name;
    for (const char* name : kScaledUnits)
        unit = unit || (scaled && rest == name);
    if (!unit)
        throw Error(where + ": bad suffix in '" + field + "', expected " + spiceSuffixes());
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

std::vector<ContentLine> contentLines(const std::string& text)
{
    std::vector<ContentLine> lines;
    int number = 0;
    for (const std::string& raw : split(text, '\n')) {
        ++number;
        std::string line = trim(raw);
        if (!line.empty() && line[0] != '#')
            lines.push_back({line, number});
    }
    return lines;
}

}  // namespace ec
