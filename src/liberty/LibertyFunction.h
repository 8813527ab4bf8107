// A Liberty boolean expression (pin `function`, timing `when`): parsed once,
// evaluated on pin levels and printed as a Verilog expression.
// Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or),
// ^ (xor), parentheses, the constants 0 and 1.
#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>

namespace js {

class LibertyFunction {
public:
  // FlowError 2010 naming `where` and the text on a syntax error.
  static LibertyFunction parse(const std::string& text, const std::string& where);
  LibertyFunction() = default;

  // FlowError 2011 when a variable has no level in `levels`, 2012 when empty.
  bool eval(const std::map<std::string, bool>& levels) const;
  // Verilog expression with ~ & | ^ and 1'b0/1'b1; names are kept as written.
  std::string verilog() const;
  std::set<std::string> variables() const;
  const std::string& text() const { return text_; }
  bool empty() const { return !root_; }

  struct Node;

private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

}  // namespace js
