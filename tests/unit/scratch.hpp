// Scratch folders for unit tests
#pragma once

#include <unistd.h>

#include <filesystem>
#include <string>

namespace ed::test {

// A folder of this test process's own under the system's temporary folder, kept for a look after a failure
inline std::filesystem::path scratch(const std::string& suite) {
    const auto folder = std::filesystem::temp_directory_path() / ("ed-unit-" + suite + "-" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace ed::test
