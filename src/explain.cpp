// Mean, sigma and device shares of an arc at any point of its grid
#include "explain.hpp"

namespace etch {

}  // namespace etch
