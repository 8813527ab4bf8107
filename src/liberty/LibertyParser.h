// A small reader for Liberty syntax: groups, simple and complex attributes,
// define(), comments, line continuations.  Values are kept as text.
#pragma once
#include <memory>
#include <string>
#include <vector>

namespace js {

struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;  // simple attr: one value; complex: all args, unquoted
  bool complex = false;
  int line = 0;
};

struct LibertyGroup {
  std::string type;                 // library, cell, pin, timing, cell_rise...
  std::vector<std::string> names;   // group arguments, unquoted
  std::vector<LibertyAttribute> attributes;
  std::vector<std::unique_ptr<LibertyGroup>> groups;
  int line = 0;

  const LibertyAttribute* attribute(const std::string& name) const;
  std::string value(const std::string& name, const std::string& fallback = "") const;
  std::vector<const LibertyGroup*> children(const std::string& type) const;
  const LibertyGroup* child(const std::string& type, const std::string& name) const;
};

class LibertyParser {
public:
  // Throws FlowError (code, "file:line") on a syntax error or unreadable file.
  static std::unique_ptr<LibertyGroup> parseFile(const std::string& path);
  static std::unique_ptr<LibertyGroup> parseText(const std::string& text,
                                                 const std::string& nameForErrors);
  // "0.01, 0.02" -> {0.01, 0.02}
  static std::vector<double> parseNumberList(const std::string& text);
  // Same, with "file:line" for the FlowError on a malformed number.
  static std::vector<double> parseNumberList(const std::string& text, const std::string& where);
};

}  // namespace js
