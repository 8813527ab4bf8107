// A flat gate-level Verilog netlist as Yosys writes it (write_verilog
// -noattr): one module of cell instances with named port connections,
// wire/port declarations (scalar or [msb:lsb]) and `assign` aliases.
// Nets are bit names ("clk", "d[3]"); aliases are merged, constants are the
// nets "1'b0" and "1'b1".
#pragma once
#include <map>
#include <string>
#include <vector>

namespace js {

struct GateInstance {
  std::string name;                             // as written, escapes removed
  std::string cell;
  std::vector<std::pair<std::string, std::string>> pins;   // cell pin -> net (canonical)
  std::string net(const std::string& pin) const;           // "" if unconnected
};

struct GatePort {
  std::string name;
  bool input = true;
  int msb = -1, lsb = -1;       // -1: scalar
};

class GateNetlist {
public:
  // FlowError 2030 unreadable, 2031 syntax, 2033 an unterminated comment,
  // 2032 a construct outside the gate-level subset (behavioural code, a
  // vector cell pin, several modules), 2034-2036 a number or constant that
  // is not a 0/1 net, 2037 an assign tying 1'b0 to 1'b1.
  static GateNetlist read(const std::string& path);
  static GateNetlist parse(const std::string& text, const std::string& nameForErrors);

  const std::string& top() const { return top_; }
  const std::vector<std::string>& inputs() const { return inputs_; }    // port bits, canonical nets
  const std::vector<std::string>& outputs() const { return outputs_; }
  const std::vector<GateInstance>& instances() const { return instances_; }
  const std::vector<GatePort>& ports() const { return ports_; }   // declaration order
  const GateInstance* instance(const std::string& name) const;
  // Canonical net of a bit name (after merging assigns).
  std::string canonical(const std::string& bit) const;
  static bool isConstant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

private:
  std::string top_;
  std::vector<std::string> inputs_, outputs_;
  std::vector<GateInstance> instances_;
  std::vector<GatePort> ports_;
  std::map<std::string, std::string> alias_;   // bit -> canonical
};

}  // namespace js
