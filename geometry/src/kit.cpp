// ---------------------------------------------------------------------------
// kit.cpp    Readers for the kit's technology files
// ---------------------------------------------------------------------------
#include "kit.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

namespace hoshake {

namespace {

// Rules that the recipes and the cell frame use
const std::vector<std::string> required_rules = {
    "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d", "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c",
    "NW_c", "NW_d", "pSD_c", "pSD_c1", "pSD_i", "pSD_j"};

const std::vector<std::pair<std::string, std::string>> deck_rules = {{"Mn_c1", "M2.c1"}};

const std::vector<std::string> required_layers = {
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing",
    "pSD.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "prBoundary.boundary"};

std::string read_file(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw KitError("cannot read kit file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (text.str().empty())
    throw KitError("kit file is empty: " + path);
  return text.str();
}

std::map<std::string, LayerId> read_layer_properties(const std::string &path) {
  std::string text = read_file(path);
  std::map<std::string, LayerId> layers;
  std::regex entry(R"(<name>([A-Za-z0-9_]+\.[A-Za-z0-9_]+)</name>\s*<source>(\d+)/(\d+)(@\d+)?</source>)");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), entry);
       it != std::sregex_iterator(); ++it)
    layers[(*it)[1]] = {std::stoi((*it)[2]), std::stoi((*it)[3])};
  for (const auto &name : required_layers)
    if (!layers.count(name))
      throw KitError("layer " + name + " is missing from " + path);
  return layers;
}

int json_nm(const nlohmann::json &node, const std::string &key, const std::string &where) {
  if (!node.is_object() || !node.contains(key) || !node[key].is_number_integer())
    throw KitError("template value " + where + "." + key + " is missing or not an integer");
  return node[key].get<int>();
}

const nlohmann::json &json_section(const nlohmann::json &root, const std::string &key) {
  if (!root.contains(key) || !root[key].is_object())
    throw KitError("template section " + key + " is missing");
  return root[key];
}

}  // namespace

int to_nm(double microns) {
  return static_cast<int>(std::lround(microns * 1000.0));
}

Kit Kit::load(const std::string &kit_name, const std::string &pdk_root,
              const std::string &template_path) {
  if (kit_name != supported)
    throw KitError("kit '" + kit_name + "' is not supported; the cells are drawn for " +
                   std::string(supported) + " (set PDK=" + supported + ")");
  if (pdk_root.empty())
    throw KitError("PDK_ROOT is not set");

  Kit kit;
  std::string base = pdk_root + "/" + kit_name;

  // Layer map
  kit.layers_ = read_layer_properties(base + "/libs.tech/klayout/tech/sg13g2.lyp");

  // Rule values
  std::string rules_path = base + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
  nlohmann::json rules;
  try {
    rules = nlohmann::json::parse(read_file(rules_path));
  } catch (const nlohmann::json::exception &error) {
    throw KitError("cannot parse " + rules_path + ": " + error.what());
  }
  if (!rules.contains("drc_rules") || !rules["drc_rules"].is_object())
    throw KitError("no drc_rules table in " + rules_path);
  for (const auto &name : required_rules) {
    const auto &table = rules["drc_rules"];
    if (!table.contains(name) || !table[name].is_number())
      throw KitError("rule " + name + " is missing from " + rules_path);
    // Area rules are in square microns and are kept in square nanometres.
    double value = table[name].get<double>();
    kit.rules_[name] = name == "M1_d" ? static_cast<int>(std::lround(value * 1e6)) : to_nm(value);
  }

  // The minimal table has no Metal2 endcap rule, so it comes from the full deck.
  std::string deck_path = base + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";
  std::string deck = read_file(deck_path);
  for (const auto &[table_name, deck_name] : deck_rules) {
    std::smatch found;
    std::regex pattern("output\\(\"" + std::regex_replace(deck_name, std::regex("\\."), "\\.") +
                       "\", \"[^\"]*= ([0-9.]+)\"\\)");
    if (!std::regex_search(deck, found, pattern))
      throw KitError("rule " + deck_name + " is missing from " + deck_path);
    kit.rules_[table_name] = to_nm(std::stod(found[1]));
  }

  // Site and pitches
  std::string tech_lef = read_file(base + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
  std::smatch match;
  if (!std::regex_search(tech_lef, match, std::regex(R"(MANUFACTURINGGRID\s+([0-9.]+)\s*;)")))
    throw KitError("no MANUFACTURINGGRID in sg13g2_tech.lef");
  kit.grid_ = to_nm(std::stod(match[1]));
  if (!std::regex_search(tech_lef, match,
                         std::regex(R"(LAYER\s+Metal1\s[^]*?PITCH\s+([0-9.]+)\s*;)")))
    throw KitError("no Metal1 pitch in sg13g2_tech.lef");
  kit.metal1_pitch_ = to_nm(std::stod(match[1]));
  std::string cell_lef = read_file(base + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
  if (!std::regex_search(cell_lef, match,
                         std::regex(R"(SITE\s+(\w+)\s[^]*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;)")))
    throw KitError("no SITE in sg13g2_stdcell.lef");
  kit.site_name_ = match[1];
  int site_width = to_nm(std::stod(match[2]));
  int site_height = to_nm(std::stod(match[3]));

  // Cell template
  nlohmann::json root;
  try {
    root = nlohmann::json::parse(read_file(template_path));
  } catch (const nlohmann::json::exception &error) {
    throw KitError("cannot parse " + template_path + ": " + error.what());
  } catch (const KitError &) {
    throw KitError("cannot read template " + template_path);
  }
  if (!root.is_object() || root.value("kit", "") != kit_name)
    throw KitError("template " + template_path + " is not for " + kit_name);
  Template &t = kit.template_;
  const auto &site = json_section(root, "site");
  t.site_width = json_nm(site, "width", "site");
  t.site_height = json_nm(site, "height", "site");
  if (t.site_width != site_width || t.site_height != site_height)
    throw KitError("template site differs from the kit's " + kit.site_name_);
  t.rail_width = json_nm(json_section(root, "rail"), "width", "rail");
  const auto &nwell = json_section(root, "nwell");
  t.nwell_bottom = json_nm(nwell, "bottom", "nwell");
  t.nwell_top = json_nm(nwell, "top", "nwell");
  t.nwell_overhang = json_nm(nwell, "overhang", "nwell");
  const auto &psd = json_section(root, "psd");
  t.psd_pmos_bottom = json_nm(psd, "pmos_bottom", "psd");
  t.psd_pmos_top = json_nm(psd, "pmos_top", "psd");
  t.psd_tie_bottom = json_nm(psd, "tie_bottom", "psd");
  t.psd_tie_top = json_nm(psd, "tie_top", "psd");
  t.psd_overhang = json_nm(psd, "overhang", "psd");
  const auto &substrate = json_section(root, "substrate_tie");
  t.substrate_tie_bottom = json_nm(substrate, "activ_bottom", "substrate_tie");
  t.substrate_tie_top = json_nm(substrate, "activ_top", "substrate_tie");
  t.tie_contact_pitch = json_nm(substrate, "contact_pitch", "substrate_tie");
  t.tie_contact_offset = json_nm(substrate, "contact_offset", "substrate_tie");
  const auto &well = json_section(root, "well_tie");
  t.well_tie_bottom = json_nm(well, "activ_bottom", "well_tie");
  t.well_tie_top = json_nm(well, "activ_top", "well_tie");
  const auto &pins = json_section(root, "pins");
  t.pin_grid = json_nm(pins, "x_grid", "pins");
  t.pin_offset = json_nm(pins, "x_offset", "pins");
  return kit;
}

LayerId Kit::layer(const std::string &name) const {
  auto found = layers_.find(name);
  if (found == layers_.end())
    throw KitError("unknown layer " + name);
  return found->second;
}

int Kit::rule(const std::string &name) const {
  auto found = rules_.find(name);
  if (found == rules_.end())
    throw KitError("rule " + name + " was not loaded");
  return found->second;
}

}  // namespace hoshake
