#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace measure {

// exit status 0 with figures on out, 1 for a failed measurement, 2 for a usage error
int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}
