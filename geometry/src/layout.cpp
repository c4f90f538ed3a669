// ---------------------------------------------------------------------------
// layout.cpp    GDS stream, LEF abstract and device list writers
// ---------------------------------------------------------------------------
#include "layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace hoshake {

void CellLayout::add(const std::string &layer, Rect box, const std::string &net) {
  if (box.x0 > box.x1)
    std::swap(box.x0, box.x1);
  if (box.y0 > box.y1)
    std::swap(box.y0, box.y1);
  shapes.push_back({layer, box, net});
}

// ===========================================================================
// Rectangle union
// ===========================================================================

std::vector<Rect> merge_rects(const std::vector<Rect> &boxes) {
  std::set<int> edges;
  for (const auto &box : boxes)
    if (box.x0 < box.x1 && box.y0 < box.y1) {
      edges.insert(box.y0);
      edges.insert(box.y1);
    }

  // An x interval that repeats in the next slab grows upwards; one that
  // stops is closed, so every output rectangle is as tall as it can be.
  std::vector<Rect> merged;
  std::map<std::pair<int, int>, int> open;
  for (auto bottom = edges.begin(); bottom != edges.end() && std::next(bottom) != edges.end(); ++bottom) {
    int y0 = *bottom, y1 = *std::next(bottom);
    std::vector<std::pair<int, int>> spans;
    for (const auto &box : boxes)
      if (box.x0 < box.x1 && box.y0 <= y0 && box.y1 >= y1)
        spans.push_back({box.x0, box.x1});
    std::sort(spans.begin(), spans.end());
    std::vector<std::pair<int, int>> joined;
    for (const auto &span : spans) {
      if (!joined.empty() && span.first <= joined.back().second)
        joined.back().second = std::max(joined.back().second, span.second);
      else
        joined.push_back(span);
    }

    std::map<std::pair<int, int>, int> next;
    for (const auto &span : joined) {
      auto found = open.find(span);
      next[span] = found == open.end() ? y0 : found->second;
    }
    for (const auto &[span, start] : open)
      if (!next.count(span))
        merged.push_back({span.first, start, span.second, y0});
    open = std::move(next);
  }
  if (!edges.empty())
    for (const auto &[span, start] : open)
      merged.push_back({span.first, start, span.second, *edges.rbegin()});

  std::sort(merged.begin(), merged.end(), [](const Rect &a, const Rect &b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return merged;
}

long long union_area(const std::vector<Rect> &boxes) {
  long long area = 0;
  for (const auto &box : merge_rects(boxes))
    area += static_cast<long long>(box.width()) * box.height();
  return area;
}

// ===========================================================================
// GDS stream
// ===========================================================================

namespace {

class GdsStream {
public:
  explicit GdsStream(std::ofstream &out) : out_(out) {}

  void record(uint8_t type, uint8_t data, const std::vector<uint8_t> &payload = {}) {
    size_t length = payload.size() + 4;
    put16(static_cast<uint16_t>(length));
    out_.put(static_cast<char>(type));
    out_.put(static_cast<char>(data));
    out_.write(reinterpret_cast<const char *>(payload.data()), payload.size());
  }

  void int16s(uint8_t type, const std::vector<int> &values) {
    std::vector<uint8_t> bytes;
    for (int value : values) {
      bytes.push_back(static_cast<uint8_t>((value >> 8) & 0xff));
      bytes.push_back(static_cast<uint8_t>(value & 0xff));
    }
    record(type, 0x02, bytes);
  }

  void int32s(uint8_t type, const std::vector<int> &values) {
    std::vector<uint8_t> bytes;
    for (int value : values) {
      uint32_t word = static_cast<uint32_t>(value);
      for (int shift = 24; shift >= 0; shift -= 8)
        bytes.push_back(static_cast<uint8_t>((word >> shift) & 0xff));
    }
    record(type, 0x03, bytes);
  }

  void reals(uint8_t type, const std::vector<double> &values) {
    std::vector<uint8_t> bytes;
    for (double value : values) {
      uint64_t word = to_gds_real(value);
      for (int shift = 56; shift >= 0; shift -= 8)
        bytes.push_back(static_cast<uint8_t>((word >> shift) & 0xff));
    }
    record(type, 0x05, bytes);
  }

  void text(uint8_t type, std::string value) {
    if (value.size() % 2)
      value.push_back('\0');
    record(type, 0x06, std::vector<uint8_t>(value.begin(), value.end()));
  }

private:
  void put16(uint16_t value) {
    out_.put(static_cast<char>(value >> 8));
    out_.put(static_cast<char>(value & 0xff));
  }

  // Excess-64 base-16 real of the stream format
  static uint64_t to_gds_real(double value) {
    if (value == 0.0)
      return 0;
    uint64_t sign = value < 0 ? 1 : 0;
    value = std::fabs(value);
    int exponent = 64;
    while (value >= 1.0) {
      value /= 16.0;
      ++exponent;
    }
    while (value < 1.0 / 16.0) {
      value *= 16.0;
      --exponent;
    }
    uint64_t mantissa = static_cast<uint64_t>(std::llround(value * std::pow(2.0, 56)));
    if (mantissa >> 56) {
      mantissa >>= 4;
      ++exponent;
    }
    return (sign << 63) | (static_cast<uint64_t>(exponent) << 56) | mantissa;
  }

  std::ofstream &out_;
};

// Record types
constexpr uint8_t HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03,
                  ENDLIB = 0x04, BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07,
                  BOUNDARY = 0x08, TEXT = 0x0c, LAYER = 0x0d, DATATYPE = 0x0e,
                  XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16,
                  STRING = 0x19;

}  // namespace

void write_gds(const CellLayout &cell, const Kit &kit, const std::string &path) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  if (!out)
    throw KitError("cannot write " + path);
  GdsStream gds(out);

  // Fixed time stamps keep a rebuild byte-identical.
  const std::vector<int> stamp(12, 0);
  gds.int16s(HEADER, {600});
  gds.int16s(BGNLIB, stamp);
  gds.text(LIBNAME, "hoshake");
  gds.reals(UNITS, {1e-3, 1e-9});
  gds.int16s(BGNSTR, stamp);
  gds.text(STRNAME, cell.name);

  for (const auto &shape : cell.shapes) {
    LayerId id = kit.layer(shape.layer);
    const Rect &b = shape.box;
    if (b.x0 == b.x1 || b.y0 == b.y1)
      continue;
    gds.record(BOUNDARY, 0x00);
    gds.int16s(LAYER, {id.layer});
    gds.int16s(DATATYPE, {id.datatype});
    gds.int32s(XY, {b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0});
    gds.record(ENDEL, 0x00);
  }
  for (const auto &label : cell.labels) {
    LayerId id = kit.layer(label.layer);
    gds.record(TEXT, 0x00);
    gds.int16s(LAYER, {id.layer});
    gds.int16s(TEXTTYPE, {id.datatype});
    gds.int32s(XY, {label.x, label.y});
    gds.text(STRING, label.text);
    gds.record(ENDEL, 0x00);
  }

  gds.record(ENDSTR, 0x00);
  gds.record(ENDLIB, 0x00);
  if (!out)
    throw KitError("error while writing " + path);
}

// ===========================================================================
// LEF abstract
// ===========================================================================

namespace {

// A decimal number without trailing zeros
std::string trimmed(std::string value) {
  while (value.back() == '0')
    value.pop_back();
  if (value.back() == '.')
    value.pop_back();
  return value;
}

std::string um(int nm) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(3) << nm / 1000.0;
  return trimmed(text.str());
}

std::string rect_line(const Rect &b) {
  return "RECT " + um(b.x0) + " " + um(b.y0) + " " + um(b.x1) + " " + um(b.y1) + " ;";
}

// Square microns from square nanometres, exact and without trailing zeros
std::string um2(long long nm2) {
  std::ostringstream text;
  text << nm2 / 1000000 << "." << std::setw(6) << std::setfill('0') << nm2 % 1000000;
  return trimmed(text.str());
}

// Antenna figures of a signal pin in the form of the kit's LEF
std::string antenna_lines(const CellLayout &cell, const Pin &pin) {
  if (pin.use != PinUse::Signal)
    return "";
  if (pin.direction == "INPUT") {
    long long gate = 0;
    for (const auto &device : cell.devices)
      if (device.gate == pin.name)
        gate += static_cast<long long>(device.width) * device.length;
    if (!gate)
      throw KitError("input pin " + pin.name + " of " + cell.name + " drives no gate");
    return "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA " + um2(gate) + " LAYER Metal1 ;\n";
  }
  if (pin.direction == "OUTPUT") {
    auto found = cell.diffusion_area.find(pin.name);
    if (found == cell.diffusion_area.end() || !found->second)
      throw KitError("output pin " + pin.name + " of " + cell.name + " has no diffusion");
    return "    ANTENNADIFFAREA " + um2(found->second) + " LAYER Metal1 ;\n";
  }
  return "";
}

}  // namespace

void write_lef(const CellLayout &cell, const Kit &kit, const std::string &path) {
  std::ofstream out(path, std::ios::trunc);
  if (!out)
    throw KitError("cannot write " + path);

  // Metal by net, as the union of its shapes
  std::map<std::string, std::map<std::string, std::vector<Rect>>> metal;
  for (const auto &shape : cell.shapes) {
    if (shape.layer != "Metal1.drawing" && shape.layer != "Metal2.drawing")
      continue;
    std::string layer = shape.layer.substr(0, shape.layer.find('.'));
    metal[shape.net][layer].push_back(shape.box);
  }

  out << "# " << cell.name << ".lef: written by the hoshake geometry core (geometry/)\n";
  out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  out << "MACRO " << cell.name << "\n";
  out << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n";
  out << "  FOREIGN " << cell.name << " 0 0 ;\n";
  out << "  SIZE " << um(cell.width) << " BY " << um(cell.height) << " ;\n";
  out << "  SYMMETRY X Y ;\n  SITE " << kit.site_name() << " ;\n";

  std::set<std::string> pin_nets;
  for (const auto &pin : cell.pins) {
    pin_nets.insert(pin.name);
    out << "  PIN " << pin.name << "\n";
    out << "    DIRECTION " << pin.direction << " ;\n";
    out << "    USE " << (pin.use == PinUse::Power ? "POWER" : pin.use == PinUse::Ground ? "GROUND" : "SIGNAL")
        << " ;\n";
    if (pin.use != PinUse::Signal)
      out << "    SHAPE ABUTMENT ;\n";
    out << antenna_lines(cell, pin);
    out << "    PORT\n";
    for (const auto &[layer, boxes] : metal[pin.name]) {
      out << "      LAYER " << layer << " ;\n";
      for (const auto &box : merge_rects(boxes))
        out << "        " << rect_line(box) << "\n";
    }
    out << "    END\n  END " << pin.name << "\n";
  }

  // Internal metal
  std::map<std::string, std::vector<Rect>> blocked;
  for (const auto &[net, layers] : metal)
    if (!pin_nets.count(net))
      for (const auto &[layer, boxes] : layers)
        blocked[layer].insert(blocked[layer].end(), boxes.begin(), boxes.end());
  if (!blocked.empty()) {
    out << "  OBS\n";
    for (const auto &[layer, boxes] : blocked) {
      out << "    LAYER " << layer << " ;\n";
      for (const auto &box : merge_rects(boxes))
        out << "      " << rect_line(box) << "\n";
    }
    out << "  END\n";
  }
  out << "END " << cell.name << "\n\nEND LIBRARY\n";
  if (!out)
    throw KitError("error while writing " + path);
}

void write_devices(const CellLayout &cell, const std::string &path) {
  std::ofstream out(path, std::ios::trunc);
  if (!out)
    throw KitError("cannot write " + path);
  out << "# " << cell.name << " devices: name model drain gate source bulk w_nm l_nm\n";
  for (const auto &d : cell.devices)
    out << d.name << " " << d.model << " " << d.drain << " " << d.gate << " " << d.source << " "
        << d.bulk << " " << d.width << " " << d.length << "\n";
}

}  // namespace hoshake
