#include "core/options.h"

#include "core/error.h"
#include "core/text.h"

namespace ec {

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
                 const std::set<std::string>& flags)
{
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (!startsWith(arg, "--"))
            throw Error("unexpected argument '" + arg + "'");
        std::string name = arg.substr(2);
        if (values_.count(name))
            throw Error("option --" + name + " is given twice");
        if (flags.count(name)) {
            values_[name] = "";
        } else if (valued.count(name)) {
            if (i + 1 >= args.size())
                throw Error("option --" + name + " needs a value");
            values_[name] = args[++i];
        } else {
            throw Error("unknown option --" + name);
        }
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
    auto it = values_.find(name);
    if (it == values_.end())
        throw Error("option --" + name + " is required");
    return it->second;
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const
{
    return parseSpiceNumber(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Options::integer(const std::string& name, int fallback) const
{
    if (!has(name))
        return fallback;
    double value = parseNumber(text(name), "--" + name);
    if (value != static_cast<int>(value))
        throw Error("option --" + name + " must be a whole number");
    return static_cast<int>(value);
}

}  // namespace ec
