// ---------------------------------------------------------------------------
// recipe.cpp    Recipe reader and column-to-shape expansion
// ---------------------------------------------------------------------------
#include "recipe.hpp"

#include <algorithm>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <vector>

namespace hoshake {

namespace {

// ===========================================================================
// Recipe model
// ===========================================================================

struct Node {
  bool present = false;
  bool contact = false;
  bool split = false;
  std::string net;        // only or left part
  std::string right_net;  // right part of a split
  int max_contacts = 0;   // 0 means as many as fit
};

struct DiffColumn {
  Node n, p;
  int left = 0, mid = 0, right = 0;  // contact centres
  int space_left = 0, space_right = 0;
  int line = 0;
};

struct GateColumn {
  std::string n_net, p_net;  // "." where the side has no device
  int n_width = 0, p_width = 0;
  int x = 0;
  int line = 0;
};

struct Pad {
  std::string net;
  int gate = 0;
  int y = 0;
  std::string dx;
  std::string at;
  bool horizontal = false;
  int line = 0;
};

struct Route {
  std::string kind;  // m1, m2, poly
  std::string net;
  std::vector<std::pair<std::string, std::string>> points;
  int line = 0;
};

struct Via {
  std::string net, x, y;
  int line = 0;
};

struct PinLine {
  Pin pin;
  std::vector<std::string> box;
  int line = 0;
};

struct Recipe {
  std::string cell;
  int min_sites = 0;
  int shift = 0;
  int n_bottom = 0, n_width = 0;
  int p_top = 0, p_width = 0;
  std::vector<DiffColumn> diffs;
  std::vector<GateColumn> gates;
  std::vector<Pad> pads;
  std::vector<Route> routes;
  std::vector<Via> vias;
  std::vector<PinLine> pins;
};

[[noreturn]] void fail(const std::string &path, int line, const std::string &message) {
  throw RecipeError(path + ":" + std::to_string(line) + ": " + message);
}

int parse_int(const std::string &text, const std::string &path, int line) {
  try {
    size_t used = 0;
    int value = std::stoi(text, &used);
    if (used != text.size())
      throw std::invalid_argument(text);
    return value;
  } catch (const std::exception &) {
    fail(path, line, "expected an integer in nm, found '" + text + "'");
  }
}

std::map<std::string, std::string> options(const std::vector<std::string> &words, size_t from,
                                           const std::string &path, int line) {
  std::map<std::string, std::string> found;
  for (size_t i = from; i < words.size(); ++i) {
    auto equal = words[i].find('=');
    if (equal == std::string::npos)
      fail(path, line, "expected key=value, found '" + words[i] + "'");
    found[words[i].substr(0, equal)] = words[i].substr(equal + 1);
  }
  return found;
}

Node parse_node(const std::string &token, const std::string &path, int line) {
  Node node;
  if (token == ".")
    return node;
  node.present = true;
  auto colon = token.find(':');
  if (colon != std::string::npos) {
    node.split = true;
    node.contact = true;
    node.net = token.substr(0, colon);
    node.right_net = token.substr(colon + 1);
    if (node.net.empty() || node.right_net.empty() || node.net[0] == '_' || node.right_net[0] == '_')
      fail(path, line, "a split diffusion needs two contacted nets, found '" + token + "'");
    return node;
  }
  node.contact = token[0] != '_';
  node.net = node.contact ? token : token.substr(1);
  node.right_net = node.net;
  if (node.net.empty())
    fail(path, line, "empty net name");
  return node;
}

Recipe read_recipe(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw RecipeError("cannot read recipe " + path);
  Recipe recipe;
  std::string text;
  int line = 0;
  bool expect_diff = true;
  while (std::getline(in, text)) {
    ++line;
    auto hash = text.find('#');
    if (hash != std::string::npos)
      text.resize(hash);
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
      words.push_back(word);
    if (words.empty())
      continue;
    const std::string &key = words[0];
    auto need = [&](size_t count) {
      if (words.size() < count)
        fail(path, line, "'" + key + "' needs " + std::to_string(count - 1) + " fields");
    };

    if (key == "cell") {
      need(2);
      recipe.cell = words[1];
    } else if (key == "sites") {
      need(2);
      recipe.min_sites = parse_int(words[1], path, line);
    } else if (key == "shift") {
      need(2);
      recipe.shift = parse_int(words[1], path, line);
    } else if (key == "nmos" || key == "pmos") {
      auto given = options(words, 1, path, line);
      std::string edge = key == "nmos" ? "bottom" : "top";
      if (!given.count(edge) || !given.count("width"))
        fail(path, line, key + " needs " + edge + "= and width=");
      (key == "nmos" ? recipe.n_bottom : recipe.p_top) = parse_int(given[edge], path, line);
      (key == "nmos" ? recipe.n_width : recipe.p_width) = parse_int(given["width"], path, line);
    } else if (key == "diff") {
      need(3);
      if (!expect_diff)
        fail(path, line, "two diffusion columns in a row; a gate must come between");
      DiffColumn column;
      column.n = parse_node(words[1], path, line);
      column.p = parse_node(words[2], path, line);
      column.line = line;
      auto given = options(words, 3, path, line);
      for (const auto &[name, value] : given) {
        if (name == "ncn" || name == "nc")
          column.n.max_contacts = parse_int(value, path, line);
        if (name == "ncp" || name == "nc")
          column.p.max_contacts = parse_int(value, path, line);
        if (name == "spl")
          column.space_left = parse_int(value, path, line);
        if (name == "spr")
          column.space_right = parse_int(value, path, line);
        if (name != "nc" && name != "ncn" && name != "ncp" && name != "spl" && name != "spr")
          fail(path, line, "unknown option " + name);
      }
      recipe.diffs.push_back(column);
      expect_diff = false;
    } else if (key == "gate") {
      need(3);
      if (expect_diff)
        fail(path, line, "a gate must follow a diffusion column");
      GateColumn gate;
      gate.n_net = words[1];
      gate.p_net = words[2];
      gate.line = line;
      auto given = options(words, 3, path, line);
      gate.n_width = given.count("wn") ? parse_int(given["wn"], path, line) : 0;
      gate.p_width = given.count("wp") ? parse_int(given["wp"], path, line) : 0;
      for (const auto &[name, value] : given)
        if (name != "wn" && name != "wp")
          fail(path, line, "unknown option " + name);
      recipe.gates.push_back(gate);
      expect_diff = true;
    } else if (key == "pad") {
      need(4);
      Pad pad;
      pad.net = words[1];
      if (words[2].size() < 2 || words[2][0] != 'g')
        fail(path, line, "a pad sits on a gate column gK");
      pad.gate = parse_int(words[2].substr(1), path, line);
      pad.y = parse_int(words[3], path, line);
      pad.line = line;
      auto given = options(words, 4, path, line);
      pad.dx = given.count("dx") ? given["dx"] : "0";
      pad.at = given.count("at") ? given["at"] : "";
      pad.horizontal = given.count("shape") && given["shape"] == "h";
      recipe.pads.push_back(pad);
    } else if (key == "m1" || key == "m2" || key == "poly") {
      need(6);
      if ((words.size() - 2) % 2)
        fail(path, line, "a route needs x y pairs");
      Route route{key, words[1], {}, line};
      for (size_t i = 2; i + 1 < words.size(); i += 2)
        route.points.push_back({words[i], words[i + 1]});
      recipe.routes.push_back(route);
    } else if (key == "via1") {
      need(4);
      recipe.vias.push_back({words[1], words[2], words[3], line});
    } else if (key == "pin") {
      need(3);
      PinLine pin;
      pin.pin.name = words[1];
      pin.line = line;
      const std::string &kind = words[2];
      if (kind == "input" || kind == "output" || kind == "inout") {
        need(7);
        pin.pin.direction = kind == "input" ? "INPUT" : kind == "output" ? "OUTPUT" : "INOUT";
        pin.box.assign(words.begin() + 3, words.begin() + 7);
      } else if (kind == "power" || kind == "ground") {
        pin.pin.direction = "INOUT";
        pin.pin.use = kind == "power" ? PinUse::Power : PinUse::Ground;
      } else {
        fail(path, line, "pin kind must be input, output, inout, power or ground");
      }
      recipe.pins.push_back(pin);
    } else {
      fail(path, line, "unknown statement '" + key + "'");
    }
  }
  if (recipe.cell.empty())
    throw RecipeError(path + ": no cell name");
  if (recipe.diffs.size() < 2 || expect_diff)
    throw RecipeError(path + ": the columns must start and end with a diffusion column");
  if (!recipe.n_width || !recipe.p_width)
    throw RecipeError(path + ": nmos and pmos lines are required");
  return recipe;
}

// ===========================================================================
// Expansion
// ===========================================================================

class Builder {
public:
  Builder(const Recipe &recipe, const Kit &kit, const std::string &path)
      : recipe_(recipe), kit_(kit), path_(path), t_(kit.cell_template()) {}

  CellLayout build();

private:
  int rule(const char *name) const { return kit_.rule(name); }
  void place_columns();
  void draw_frame();
  void draw_side(bool nmos);
  void measure_diffusion(bool nmos);
  void draw_gates();
  void draw_routes();
  void draw_pins();
  int x_of(const std::string &anchor, int line) const;
  int y_of(const std::string &value, int line) const;
  int width_of(const GateColumn &gate, bool nmos) const;
  bool has_device(const GateColumn &gate, bool nmos) const {
    return (nmos ? gate.n_net : gate.p_net) != ".";
  }

  const Recipe &recipe_;
  const Kit &kit_;
  std::string path_;
  const Template &t_;
  std::vector<DiffColumn> diffs_;
  std::vector<GateColumn> gates_;
  std::vector<Rect> activ_[2];  // device Activ of the NMOS and PMOS strips
  CellLayout cell_;
};

int Builder::width_of(const GateColumn &gate, bool nmos) const {
  int own = nmos ? gate.n_width : gate.p_width;
  return own ? own : nmos ? recipe_.n_width : recipe_.p_width;
}

void Builder::place_columns() {
  diffs_ = recipe_.diffs;
  gates_ = recipe_.gates;
  int contact = rule("Cnt_a");
  int enclosure = rule("Cnt_c");
  int to_gate = rule("Cnt_f");
  int gate_length = rule("Gat_a");
  int split_width = 2 * contact + 2 * enclosure + rule("Act_b");

  // Half an Activ space at each side lets any two cells abut.
  // pSD must also cover a PMOS end by its enclosure where the implant stops.
  int edge = std::max(rule("Act_b") / 2, rule("pSD_c") - t_.psd_overhang) + enclosure;
  edge += (kit_.manufacturing_grid() - edge % kit_.manufacturing_grid()) % kit_.manufacturing_grid();
  int x = edge + recipe_.shift;
  for (size_t k = 0; k < diffs_.size(); ++k) {
    DiffColumn &column = diffs_[k];
    bool split = column.n.split || column.p.split;
    int width = split ? split_width : contact;
    column.left = x + column.space_left + contact / 2;
    column.right = x + column.space_left + width - contact / 2;
    column.mid = (column.left + column.right) / 2;
    x += column.space_left + width + column.space_right;
    if (k < gates_.size()) {
      gates_[k].x = x + to_gate + gate_length / 2;
      x += 2 * to_gate + gate_length;
    }
  }
  x += edge;
  int site = t_.site_width;
  int sites = std::max((x + site - 1) / site, recipe_.min_sites);
  cell_.width = sites * site;
  cell_.height = t_.site_height;
}

int Builder::x_of(const std::string &anchor, int line) const {
  size_t sign = anchor.find_first_of("+-", 1);
  std::string base = anchor.substr(0, sign);
  int offset = 0;
  if (sign != std::string::npos)
    offset = parse_int(anchor.substr(sign), path_, line);
  if (base.empty())
    fail(path_, line, "empty x anchor");
  if (std::isdigit(static_cast<unsigned char>(base[0])) || base[0] == '-')
    return parse_int(anchor, path_, line);
  char kind = base[0];
  std::string rest = base.substr(1);
  char part = 'c';
  if (!rest.empty() && (rest.back() == 'l' || rest.back() == 'r' || rest.back() == 'm')) {
    part = rest.back();
    rest.pop_back();
  }
  int index = parse_int(rest, path_, line);
  if (kind == 'g') {
    if (index < 0 || index >= static_cast<int>(gates_.size()))
      fail(path_, line, "no gate column " + base);
    return gates_[index].x + offset;
  }
  if (kind == 'd') {
    if (index < 0 || index >= static_cast<int>(diffs_.size()))
      fail(path_, line, "no diffusion column " + base);
    const DiffColumn &column = diffs_[index];
    int at = part == 'l' ? column.left : part == 'r' ? column.right : column.mid;
    return at + offset;
  }
  if (kind == 'w' && rest == "0")
    return cell_.width + offset;
  fail(path_, line, "unknown x anchor '" + anchor + "'");
}

int Builder::y_of(const std::string &value, int line) const {
  return parse_int(value, path_, line);
}

void Builder::draw_frame() {
  int w = cell_.width, h = cell_.height;
  int rail = t_.rail_width / 2;

  // Rails
  cell_.add("Metal1.drawing", {0, -rail, w, rail}, "VSS");
  cell_.add("Metal1.drawing", {0, h - rail, w, h + rail}, "VDD");
  cell_.add("Metal1.pin", {0, -rail, w, rail}, "VSS");
  cell_.add("Metal1.pin", {0, h - rail, w, h + rail}, "VDD");
  cell_.labels.push_back({"Metal1.text", w / 2, 0, "VSS"});
  cell_.labels.push_back({"Metal1.text", w / 2, h, "VDD"});

  // Wells and implants
  cell_.add("NWell.drawing", {-t_.nwell_overhang, t_.nwell_bottom, w + t_.nwell_overhang, t_.nwell_top});
  cell_.add("pSD.drawing", {-t_.psd_overhang, t_.psd_pmos_bottom, w + t_.psd_overhang, t_.psd_pmos_top});
  cell_.add("pSD.drawing", {-t_.psd_overhang, t_.psd_tie_bottom, w + t_.psd_overhang, t_.psd_tie_top});

  // Substrate and well ties
  int contact = rule("Cnt_a");
  cell_.add("Activ.drawing", {0, t_.substrate_tie_bottom, w, t_.substrate_tie_top}, "VSS");
  cell_.add("Activ.drawing", {0, t_.well_tie_bottom, w, t_.well_tie_top}, "VDD");
  int substrate_mid = (t_.substrate_tie_bottom + t_.substrate_tie_top) / 2;
  int well_mid = (t_.well_tie_bottom + t_.well_tie_top) / 2;
  for (int x = t_.tie_contact_offset; x + contact / 2 <= w; x += t_.tie_contact_pitch) {
    cell_.add("Cont.drawing", {x - contact / 2, substrate_mid - contact / 2, x + contact / 2, substrate_mid + contact / 2});
    cell_.add("Cont.drawing", {x - contact / 2, well_mid - contact / 2, x + contact / 2, well_mid + contact / 2});
  }

  cell_.add("prBoundary.boundary", {0, 0, w, h});
}

void Builder::draw_side(bool nmos) {
  int contact = rule("Cnt_a");
  int enclosure = rule("Cnt_c");
  int pitch = contact + rule("Cnt_b");
  int endcap = rule("M1_c1");
  auto node = [&](const DiffColumn &column) -> const Node & { return nmos ? column.n : column.p; };
  auto band = [&](int width) -> std::pair<int, int> {
    return nmos ? std::make_pair(recipe_.n_bottom, recipe_.n_bottom + width)
                : std::make_pair(recipe_.p_top - width, recipe_.p_top);
  };

  // Activ, one rectangle for each device
  for (size_t k = 0; k < gates_.size(); ++k) {
    const GateColumn &gate = gates_[k];
    if (!has_device(gate, nmos))
      continue;
    const DiffColumn &left = diffs_[k], &right = diffs_[k + 1];
    if (!node(left).present || !node(right).present)
      fail(path_, gate.line, std::string(nmos ? "nmos" : "pmos") + " device without diffusion on both sides");
    bool left_end = node(left).split || k == 0 || !has_device(gates_[k - 1], nmos);
    bool right_end = node(right).split || k + 1 == gates_.size() || !has_device(gates_[k + 1], nmos);
    int x0 = node(left).split ? left.right : left.mid;
    int x1 = node(right).split ? right.left : right.mid;
    if ((left_end && !node(left).contact) || (right_end && !node(right).contact))
      fail(path_, gate.line, "a diffusion end must be contacted");
    if (left_end)
      x0 -= contact / 2 + enclosure;
    if (right_end)
      x1 += contact / 2 + enclosure;

    // Where a wider device meets a narrower one, its extra width must still
    // run the full drain extension past its own gate.
    int reach = rule("Gat_a") / 2 + rule("Act_c");
    if (!left_end && width_of(gates_[k - 1], nmos) < width_of(gate, nmos))
      x0 = std::min(x0, gate.x - reach);
    if (!right_end && width_of(gates_[k + 1], nmos) < width_of(gate, nmos))
      x1 = std::max(x1, gate.x + reach);
    auto [y0, y1] = band(width_of(gate, nmos));
    cell_.add("Activ.drawing", {x0, y0, x1, y1});
    activ_[nmos ? 0 : 1].push_back({x0, y0, x1, y1});

    Device device;
    device.name = std::string(nmos ? "MN" : "MP") + std::to_string(k);
    device.model = nmos ? "sg13_lv_nmos" : "sg13_lv_pmos";
    device.drain = node(left).split ? node(left).right_net : node(left).net;
    device.source = node(right).net;
    device.gate = nmos ? gate.n_net : gate.p_net;
    device.bulk = nmos ? "VSS" : "VDD";
    device.width = width_of(gate, nmos);
    device.length = rule("Gat_a");
    cell_.devices.push_back(device);
  }

  // Contacts and straps
  for (size_t k = 0; k < diffs_.size(); ++k) {
    const DiffColumn &column = diffs_[k];
    const Node &here = node(column);
    if (!here.present || !here.contact)
      continue;
    struct Spot { int x; std::string net; bool left_gate, right_gate; };
    std::vector<Spot> spots;
    if (here.split) {
      spots.push_back({column.left, here.net, true, false});
      spots.push_back({column.right, here.right_net, false, true});
    } else {
      spots.push_back({column.mid, here.net, true, true});
    }
    for (const auto &spot : spots) {
      int height = 1 << 30;
      if (spot.left_gate && k > 0 && has_device(gates_[k - 1], nmos))
        height = std::min(height, width_of(gates_[k - 1], nmos));
      if (spot.right_gate && k < gates_.size() && has_device(gates_[k], nmos))
        height = std::min(height, width_of(gates_[k], nmos));
      if (height == 1 << 30)
        fail(path_, column.line, "contact " + spot.net + " touches no device");
      int count = std::max(1, (height - 2 * enclosure - contact) / pitch + 1);
      if (height < contact + 2 * enclosure)
        fail(path_, column.line, "device too narrow for a contact on " + spot.net);
      if (here.max_contacts)
        count = std::min(count, here.max_contacts);
      auto [y0, y1] = band(height);
      int low = 1 << 30, high = -(1 << 30);
      for (int i = 0; i < count; ++i) {
        int bottom = nmos ? y0 + enclosure + i * pitch : y1 - enclosure - contact - i * pitch;
        cell_.add("Cont.drawing", {spot.x - contact / 2, bottom, spot.x + contact / 2, bottom + contact});
        low = std::min(low, bottom);
        high = std::max(high, bottom + contact);
      }
      cell_.add("Metal1.drawing", {spot.x - contact / 2, low - endcap, spot.x + contact / 2, high + endcap}, spot.net);
      if (spot.net == "VSS" && nmos)
        cell_.add("Metal1.drawing", {spot.x - contact / 2, 0, spot.x + contact / 2, low}, "VSS");
      if (spot.net == "VDD" && !nmos)
        cell_.add("Metal1.drawing", {spot.x - contact / 2, high, spot.x + contact / 2, cell_.height}, "VDD");
      if ((spot.net == "VSS" && !nmos) || (spot.net == "VDD" && nmos))
        fail(path_, column.line, spot.net + " on the wrong diffusion");
    }
  }
}

// Contacted diffusion of each net, for the LEF's antenna figures. A column
// owns the Activ between the gate edges on either side of it; where the
// neighbour column has no device on this side, the gate centre bounds it.
void Builder::measure_diffusion(bool nmos) {
  const std::vector<Rect> &strip = activ_[nmos ? 0 : 1];
  int half = rule("Gat_a") / 2;
  const int far = 1 << 30;
  auto clipped_area = [&](int left, int right) {
    std::vector<Rect> inside;
    for (const auto &box : strip)
      if (std::max(box.x0, left) < std::min(box.x1, right))
        inside.push_back({std::max(box.x0, left), box.y0, std::min(box.x1, right), box.y1});
    return union_area(inside);
  };

  for (size_t k = 0; k < diffs_.size(); ++k) {
    const DiffColumn &column = diffs_[k];
    const Node &here = nmos ? column.n : column.p;
    if (!here.present || !here.contact)
      continue;
    int left = -far, right = far;
    if (k > 0)
      left = gates_[k - 1].x + (has_device(gates_[k - 1], nmos) ? half : 0);
    if (k < gates_.size())
      right = gates_[k].x - (has_device(gates_[k], nmos) ? half : 0);
    if (here.split) {
      cell_.diffusion_area[here.net] += clipped_area(left, column.mid);
      cell_.diffusion_area[here.right_net] += clipped_area(column.mid, right);
    } else {
      cell_.diffusion_area[here.net] += clipped_area(left, right);
    }
  }
}

void Builder::draw_gates() {
  int length = rule("Gat_a");
  int endcap = rule("Gat_c");
  int contact = rule("Cnt_a");
  int poly_pad = contact + 2 * rule("Cnt_d");
  int metal_end = rule("M1_c1");

  for (size_t k = 0; k < gates_.size(); ++k) {
    const GateColumn &gate = gates_[k];
    bool n = has_device(gate, true), p = has_device(gate, false);
    int n_lo = recipe_.n_bottom - endcap, n_hi = recipe_.n_bottom + width_of(gate, true) + endcap;
    int p_lo = recipe_.p_top - width_of(gate, false) - endcap, p_hi = recipe_.p_top + endcap;
    bool joined = n && p && gate.n_net == gate.p_net;

    // Stretch each gate to its pads
    for (const auto &pad : recipe_.pads) {
      if (pad.gate != static_cast<int>(k))
        continue;
      int reach_lo = pad.y - length / 2, reach_hi = pad.y + length / 2;
      if (pad.net == gate.n_net && n && !joined) {
        n_lo = std::min(n_lo, reach_lo);
        n_hi = std::max(n_hi, reach_hi);
      } else if (pad.net == gate.p_net && p && !joined) {
        p_lo = std::min(p_lo, reach_lo);
        p_hi = std::max(p_hi, reach_hi);
      } else if (joined && pad.net == gate.n_net) {
        n_lo = std::min(n_lo, reach_lo);
        p_hi = std::max(p_hi, reach_hi);
      } else {
        fail(path_, pad.line, "pad net " + pad.net + " is not a gate net of g" + std::to_string(k));
      }
    }
    int x0 = gate.x - length / 2, x1 = gate.x + length / 2;
    if (joined) {
      cell_.add("GatPoly.drawing", {x0, n_lo, x1, p_hi}, gate.n_net);
    } else {
      if (n)
        cell_.add("GatPoly.drawing", {x0, n_lo, x1, n_hi}, gate.n_net);
      if (p)
        cell_.add("GatPoly.drawing", {x0, p_lo, x1, p_hi}, gate.p_net);
    }
  }

  // Poly contacts
  for (const auto &pad : recipe_.pads) {
    int gx = gates_.at(pad.gate).x;
    int cx = pad.at.empty() ? gx + x_of(pad.dx, pad.line) : x_of(pad.at, pad.line);
    int cy = pad.y;
    cell_.add("GatPoly.drawing", {cx - poly_pad / 2, cy - poly_pad / 2, cx + poly_pad / 2, cy + poly_pad / 2}, pad.net);
    if (cx != gx)
      cell_.add("GatPoly.drawing", {std::min(gx, cx), cy - length / 2, std::max(gx, cx), cy + length / 2}, pad.net);
    cell_.add("Cont.drawing", {cx - contact / 2, cy - contact / 2, cx + contact / 2, cy + contact / 2});
    int ex = pad.horizontal ? metal_end : 0, ey = pad.horizontal ? 0 : metal_end;
    cell_.add("Metal1.drawing", {cx - contact / 2 - ex, cy - contact / 2 - ey, cx + contact / 2 + ex, cy + contact / 2 + ey}, pad.net);
  }
}

void Builder::draw_routes() {
  for (const auto &route : recipe_.routes) {
    std::string layer = route.kind == "m1" ? "Metal1.drawing" : route.kind == "m2" ? "Metal2.drawing" : "GatPoly.drawing";
    int width = route.kind == "m1" ? rule("M1_a") : route.kind == "m2" ? rule("Mn_a") : rule("Gat_a");
    int half = width / 2;
    for (size_t i = 0; i + 1 < route.points.size(); ++i) {
      int xa = x_of(route.points[i].first, route.line), ya = y_of(route.points[i].second, route.line);
      int xb = x_of(route.points[i + 1].first, route.line), yb = y_of(route.points[i + 1].second, route.line);
      if (xa != xb && ya != yb)
        fail(path_, route.line, "route segments must be horizontal or vertical");
      cell_.add(layer, {std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half, std::max(ya, yb) + half}, route.net);
    }
  }
  for (const auto &via : recipe_.vias) {
    int x = x_of(via.x, via.line), y = y_of(via.y, via.line);
    int size = rule("V1_a");
    // Narrow side pads keep the via clear of neighbouring columns.
    int m1_half_width = size / 2 + rule("V1_c");
    int m1_half_height = size / 2 + rule("V1_c1");
    while (4 * m1_half_width * m1_half_height < rule("M1_d"))
      m1_half_height += kit_.manufacturing_grid();
    int m2 = size / 2 + rule("Mn_c1");
    cell_.add("Via1.drawing", {x - size / 2, y - size / 2, x + size / 2, y + size / 2});
    cell_.add("Metal1.drawing", {x - m1_half_width, y - m1_half_height, x + m1_half_width, y + m1_half_height}, via.net);
    cell_.add("Metal2.drawing", {x - m2, y - m2, x + m2, y + m2}, via.net);
  }
}

void Builder::draw_pins() {
  bool power = false, ground = false;
  for (const auto &line : recipe_.pins) {
    cell_.pins.push_back(line.pin);
    power |= line.pin.use == PinUse::Power;
    ground |= line.pin.use == PinUse::Ground;
    if (line.box.empty())
      continue;
    Rect box{x_of(line.box[0], line.line), y_of(line.box[1], line.line),
             x_of(line.box[2], line.line), y_of(line.box[3], line.line)};
    cell_.add("Metal1.drawing", box, line.pin.name);
    cell_.add("Metal1.pin", box, line.pin.name);
    const Rect &b = cell_.shapes.back().box;
    cell_.labels.push_back({"Metal1.text", (b.x0 + b.x1) / 2, (b.y0 + b.y1) / 2, line.pin.name});
  }
  if (!power)
    cell_.pins.push_back({"VDD", "INOUT", PinUse::Power});
  if (!ground)
    cell_.pins.push_back({"VSS", "INOUT", PinUse::Ground});
}

CellLayout Builder::build() {
  cell_.name = recipe_.cell;
  place_columns();
  draw_frame();
  draw_side(true);
  draw_side(false);
  measure_diffusion(true);
  measure_diffusion(false);
  draw_gates();
  draw_routes();
  draw_pins();
  return cell_;
}

}  // namespace

CellLayout build_cell(const std::string &recipe_path, const Kit &kit) {
  Recipe recipe = read_recipe(recipe_path);
  if (recipe.gates.size() + 1 != recipe.diffs.size())
    throw RecipeError(recipe_path + ": diffusion and gate columns do not alternate");
  Builder builder(recipe, kit, recipe_path);
  return builder.build();
}

}  // namespace hoshake
