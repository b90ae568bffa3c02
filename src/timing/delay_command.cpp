#include "core/error.h"

#include <string>
#include <vector>

namespace ec {

int runDelay(const std::vector<std::string>&)
{
    throw Error("not built yet");
}

}  // namespace ec
