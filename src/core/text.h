#pragma once

#include <map>
#include <string>
#include <vector>

namespace ec {

std::string trim(const std::string& text);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> splitWhitespace(const std::string& text);
// The lines of a text that hold more than blanks or a comment ('#' first), trimmed, with their
// numbers counted from 1 over every line.
struct ContentLine {
    std::string text;
    int number = 0;
};
std::vector<ContentLine> contentLines(const std::string& text);
std::string toLower(std::string text);
bool startsWith(const std::string& text, const std::string& prefix);

// Strict number parsing: the whole field must be a plain decimal number (no hex, inf or nan), or
// Error is thrown with `where`.
double parseNumber(const std::string& field, const std::string& where);

// A plain decimal number with an optional SPICE scale suffix and unit; any other suffix is an error
// that names `where` and lists the accepted ones.
double parseSpiceNumber(const std::string& field, const std::string& where);

// The suffixes parseSpiceNumber takes, in words, for messages and help.
std::string spiceSuffixes();

// Shortest text that reads back to the same double.
std::string formatNumber(double value);

std::string readFile(const std::string& path);
bool fileExists(const std::string& path);
void makeDirectories(const std::string& path);

// Writes to a temporary file beside `path` and renames it into place.
void writeFileAtomic(const std::string& path, const std::string& contents);

}  // namespace ec
