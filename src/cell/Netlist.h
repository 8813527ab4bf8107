// Transistor-level view of one kit subcircuit, as read from sky130_fd_sc_hd.spice.
#pragma once
#include <string>
#include <vector>

namespace js {

struct Transistor {
  std::string name;    // X0
  std::string drain, gate, source, bulk;
  std::string model;   // sky130_fd_pr__nfet_01v8
  double w = 0.0;      // metres (kit writes 420000u under .option scale=1e-6)
  double l = 0.0;      // metres
  bool isPmos() const;
};

struct Subckt {
  std::string name;                  // sky130_fd_sc_hd__nand2_1
  std::vector<std::string> pins;     // in .subckt order
  std::vector<Transistor> transistors;
  std::string text;                  // the .subckt ... .ends text, verbatim
  std::string sourcePath;            // file it came from
  int sourceLine = 0;                // line of the .subckt card
  // The widest transistor of `model` (of equal widths, the first); nullptr when none.
  const Transistor* widest(const std::string& model) const;
};

class NetlistReader {
public:
  // Reads one subckt by name.  Throws FlowError (unknown cell, unreadable
  // file, malformed card) naming file and line.
  static Subckt readCell(const std::string& path, const std::string& cellName);
  // Parses a subckt from text (the unit under test; readCell uses it).
  static Subckt parseSubckt(const std::string& text, const std::string& cellName,
                            const std::string& pathForErrors);
  // Same, with an explicit `.option scale` for w/l.  The overload above uses
  // the text's own `.option scale` card, else kKitScale.
  static Subckt parseSubckt(const std::string& text, const std::string& cellName,
                            const std::string& pathForErrors, double scale);
  // The kit file carries no .option card but its geometry is written for
  // scale=1e-6 (the decks emit `.option scale=1e-6`).
  static constexpr double kKitScale = 1e-6;
  // SPICE number with optional suffix (f p n u m k meg g t mil, any case) and
  // trailing unit letters; false if `token` is not a number.
  static bool parseNumber(const std::string& token, double& value);
};

}  // namespace js
