#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace ec {

// Command options of the form --name value or --flag. An unknown name, or one given twice, is an
// error.
class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags = {});

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;                 // required
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;                    // SPICE suffixes allowed
    double number(const std::string& name, double fallback) const;
    int integer(const std::string& name, int fallback) const;

private:
    std::map<std::string, std::string> values_;
};

}  // namespace ec
