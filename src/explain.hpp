// Mean, sigma and device shares of an arc at any point of its grid
#pragma once

#include "util.hpp"

namespace etch {

}  // namespace etch
