#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace model {

// exit status 0 with figures on out, 1 for a failed run, 2 for a usage error
int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}
