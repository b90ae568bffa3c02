#include "device/kind.h"

#include "core/error.h"

#include <cctype>

namespace ec::device {

std::string KindName::text() const
{
    std::string base = type == Type::Nmos ? "nmos" : "pmos";
    if (height == 1)
        return base;
    return base + std::to_string(height) + "_" + std::to_string(position);
}

KindName parseKindName(const std::string& name)
{
    KindName kind;
    std::string rest;
    if (name.compare(0, 4, "nmos") == 0)
        kind.type = Type::Nmos;
    else if (name.compare(0, 4, "pmos") == 0)
        kind.type = Type::Pmos;
    else
        throw Error("device kind '" + name + "' is neither nmos nor pmos");
    rest = name.substr(4);
    if (rest.empty())
        return kind;

    // height_position, both plain decimal numbers
    size_t underscore = rest.find('_');
    auto number = [&](const std::string& digits) {
        if (digits.empty() || digits.size() > 2)
            throw Error("device kind '" + name + "' is not of the form nmos<height>_<position>");
        for (char c : digits)
            if (!std::isdigit(static_cast<unsigned char>(c)))
                throw Error("device kind '" + name + "' is not of the form nmos<height>_<position>");
        return std::stoi(digits);
    };
    if (underscore == std::string::npos)
        throw Error("device kind '" + name + "' is not of the form nmos<height>_<position>");
    kind.height = number(rest.substr(0, underscore));
    kind.position = number(rest.substr(underscore + 1));
    if (kind.height < 2 || kind.position < 1 || kind.position > kind.height)
        throw Error("device kind '" + name + "' has no switching position " + std::to_string(kind.position) +
                    " in a stack of " + std::to_string(kind.height));
    return kind;
}

}  // namespace ec::device
