#pragma once

#include <gtest/gtest.h>

#include <cstdlib>
#include <exception>
#include <filesystem>
#include <string>

// a path under $BLOCKNETCAP_ROOT, which ctest sets, or under the working folder
inline std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

inline std::filesystem::path case_path(const std::string& name) { return project_path("tests/cases/" + name); }

// the message of what the call throws; a call that throws nothing fails the test
template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

inline void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}
