#include "command.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return model::run_command(arguments, std::cout, std::cerr);
}
