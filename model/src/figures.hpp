// Figures of a model run, printed and saved as name = value lines
#pragma once

#include <cstdio>
#include <fstream>
#include <string>

// A figure that was not measured gets a line without a number, so its row fails as missing.
class Figures {
public:
    Figures(const std::string& path, const std::string& title) : saved_(path)
    {
        saved_ << "# " << title << "\n";
    }

    void add(const char* name, const char* format, double value)
    {
        char text[64];
        std::snprintf(text, sizeof text, format, value);
        std::printf("%s = %s\n", name, text);
        saved_ << name << " = " << text << "\n";
    }

    void missing(const char* name, const std::string& reason)
    {
        std::printf("not measured: %s (%s)\n", name, reason.c_str());
        saved_ << "# not measured: " << name << " (" << reason << ")\n";
    }

private:
    std::ofstream saved_;
};
