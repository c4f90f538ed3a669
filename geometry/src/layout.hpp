// ---------------------------------------------------------------------------
// layout.hpp    Cell shapes with GDS and LEF writers
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit.hpp"

namespace hoshake {

struct Rect {
  int x0, y0, x1, y1;
  int width() const { return x1 - x0; }
  int height() const { return y1 - y0; }
};

struct Shape {
  std::string layer;  // kit name, such as Metal1.drawing
  Rect box;
  std::string net;    // empty where the shape carries no net
};

struct Label {
  std::string layer;
  int x, y;
  std::string text;
};

enum class PinUse { Signal, Power, Ground };

struct Pin {
  std::string name;
  std::string direction;  // INPUT, OUTPUT, INOUT
  PinUse use = PinUse::Signal;
};

struct Device {
  std::string name;
  std::string model;
  std::string drain, gate, source, bulk;
  int width = 0;
  int length = 0;
};

struct CellLayout {
  std::string name;
  int width = 0;
  int height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<Pin> pins;
  std::vector<Device> devices;
  std::map<std::string, long long> diffusion_area;  // nm2 of contacted Activ by net

  void add(const std::string &layer, Rect box, const std::string &net = "");
};

// Union of rectangles as non-overlapping rectangles, slab by slab in y
std::vector<Rect> merge_rects(const std::vector<Rect> &boxes);
long long union_area(const std::vector<Rect> &boxes);

void write_gds(const CellLayout &cell, const Kit &kit, const std::string &path);
void write_lef(const CellLayout &cell, const Kit &kit, const std::string &path);
void write_devices(const CellLayout &cell, const std::string &path);

}  // namespace hoshake
