// ---------------------------------------------------------------------------
// recipe.hpp    Transistor-column recipes expanded into cell layout
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "kit.hpp"
#include "layout.hpp"

namespace hoshake {

struct RecipeError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

CellLayout build_cell(const std::string &recipe_path, const Kit &kit);

}  // namespace hoshake
