// ---------------------------------------------------------------------------
// kit.hpp    Kit layers, rules, site and cell template
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>

namespace hoshake {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct LayerId {
  int layer = 0;
  int datatype = 0;
};

struct Template {
  int site_width = 0;
  int site_height = 0;
  int rail_width = 0;
  int nwell_bottom = 0;
  int nwell_top = 0;
  int nwell_overhang = 0;
  int psd_pmos_bottom = 0;
  int psd_pmos_top = 0;
  int psd_tie_bottom = 0;
  int psd_tie_top = 0;
  int psd_overhang = 0;
  int substrate_tie_bottom = 0;
  int substrate_tie_top = 0;
  int well_tie_bottom = 0;
  int well_tie_top = 0;
  int tie_contact_pitch = 0;
  int tie_contact_offset = 0;
  int pin_grid = 0;
  int pin_offset = 0;
};

class Kit {
public:
  static constexpr const char *supported = "ihp-sg13g2";

  // Reads every kit file and the template; throws KitError on any fault.
  static Kit load(const std::string &kit_name, const std::string &pdk_root,
                  const std::string &template_path);

  LayerId layer(const std::string &name) const;
  int rule(const std::string &name) const;
  const Template &cell_template() const { return template_; }
  const std::string &site_name() const { return site_name_; }
  int metal1_pitch() const { return metal1_pitch_; }
  int manufacturing_grid() const { return grid_; }

private:
  std::map<std::string, LayerId> layers_;
  std::map<std::string, int> rules_;
  Template template_;
  std::string site_name_;
  int metal1_pitch_ = 0;
  int grid_ = 0;
};

int to_nm(double microns);

}  // namespace hoshake
