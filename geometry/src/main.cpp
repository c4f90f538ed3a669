// ---------------------------------------------------------------------------
// main.cpp    hoshake-gen command line
// ---------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "kit.hpp"
#include "layout.hpp"
#include "recipe.hpp"

namespace fs = std::filesystem;
using namespace hoshake;

namespace {

const char *usage =
    "usage: hoshake-gen --recipe FILE --gds FILE --lef FILE [--devices FILE]\n"
    "                   [--template cells/template.json] [--kit NAME] [--pdk-root DIR]\n"
    "The kit defaults to $PDK and the kit folder to $PDK_ROOT.\n";

std::string environment(const char *name) {
  const char *value = std::getenv(name);
  return value ? value : "";
}

}  // namespace

int main(int argc, char **argv) {
  std::map<std::string, std::string> args = {
      {"--template", "cells/template.json"},
      {"--kit", environment("PDK")},
      {"--pdk-root", environment("PDK_ROOT")}};
  for (int i = 1; i < argc; ++i) {
    std::string key = argv[i];
    if (key == "-h" || key == "--help") {
      std::cout << usage;
      return 0;
    }
    if (i + 1 >= argc || key.rfind("--", 0) != 0) {
      std::cerr << "hoshake-gen: bad argument '" << key << "'\n" << usage;
      return 2;
    }
    args[key] = argv[++i];
  }
  for (const char *key : {"--recipe", "--gds", "--lef"})
    if (args[key].empty()) {
      std::cerr << "hoshake-gen: " << key << " is required\n" << usage;
      return 2;
    }

  // Outputs go to temporary names first, so a failure leaves no file behind.
  std::vector<std::pair<std::string, std::string>> outputs;
  for (const char *key : {"--gds", "--lef", "--devices"})
    if (!args[key].empty())
      outputs.push_back({args[key] + ".part", args[key]});
  auto discard = [&]() {
    for (const auto &[part, final_path] : outputs) {
      std::error_code ignored;
      fs::remove(part, ignored);
    }
  };

  try {
    Kit kit = Kit::load(args["--kit"], args["--pdk-root"], args["--template"]);
    CellLayout cell = build_cell(args["--recipe"], kit);
    for (const auto &[part, final_path] : outputs) {
      fs::path folder = fs::path(final_path).parent_path();
      if (!folder.empty())
        fs::create_directories(folder);
    }
    write_gds(cell, kit, args["--gds"] + ".part");
    write_lef(cell, kit, args["--lef"] + ".part");
    if (!args["--devices"].empty())
      write_devices(cell, args["--devices"] + ".part");
    for (const auto &[part, final_path] : outputs)
      fs::rename(part, final_path);
    std::cout << cell.name << ": " << cell.width / 1000.0 << " x " << cell.height / 1000.0
              << " um, " << cell.devices.size() << " devices\n";
  } catch (const std::exception &error) {
    discard();
    for (const auto &[part, final_path] : outputs) {
      std::error_code ignored;
      fs::remove(final_path, ignored);
    }
    std::cerr << "hoshake-gen: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
