#include "core/error.h"

#include <string>
#include <vector>

namespace ec {

int runLiberty(const std::vector<std::string>&)
{
    throw Error("not built yet");
}

}  // namespace ec
