#pragma once

#include "params.h"

#include <cstdio>
#include <string>
#include <vector>

struct ScriptStep {
    std::string action;
    std::vector<double> numbers;
    std::string name;
    int line = 0;
};

std::vector<ScriptStep> read_script(const std::string &path);

struct LogicSettings {
    double limit_s = 200e-6;
};

// runs a script against the verilated hanzet_logic closed around the loop
void run_logic(const Params &params, const std::vector<ScriptStep> &script, const LogicSettings &settings,
               std::FILE *out);
