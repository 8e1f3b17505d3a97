#pragma once

#include <stdexcept>
#include <string>

namespace haloop {

// every refusal of an input, a kit file or a run, which the command line prints before it exits non-zero
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace haloop
