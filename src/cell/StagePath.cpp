#include "cell/StagePath.h"

#include <map>
#include <queue>
#include <set>

namespace js {

namespace {

// Channel-connected groups: each signal net's group representative.
class ChannelGroups {
public:
  explicit ChannelGroups(const CellModel& cell) {
    for (const auto& p : cell.pins)
      if (p.isPg()) supplies_.insert(p.name);
    for (const auto& t : cell.netlist.transistors)
      if (!isSupply(t.drain) && !isSupply(t.source)) join(t.drain, t.source);
  }
  bool isSupply(const std::string& net) const { return supplies_.count(net) > 0; }
  // The group of a transistor's channel; "" when both ends are supplies.
  std::string groupOf(const Transistor& t) {
    if (!isSupply(t.drain)) return find(t.drain);
    if (!isSupply(t.source)) return find(t.source);
    return "";
  }
  std::string find(const std::string& net) {
    auto it = parent_.find(net);
    if (it == parent_.end()) return parent_[net] = net;
    if (it->second == net) return net;
    return it->second = find(it->second);
  }

private:
  void join(const std::string& a, const std::string& b) { parent_[find(a)] = find(b); }
  std::set<std::string> supplies_;
  std::map<std::string, std::string> parent_;
};

}  // namespace

StagePath findStagePath(const CellModel& cell, const std::string& input, const std::string& output, bool inverting,
                        int maxStages) {
  ChannelGroups groups(cell);
  // A group's driven nets: its nets at some gate, and the output pins.
  std::set<std::string> gates(cell.outputs.begin(), cell.outputs.end());
  for (const auto& t : cell.netlist.transistors) gates.insert(t.gate);
  std::map<std::string, std::set<std::string>> drivenBy;   // group -> its driven nets
  auto note = [&](const std::string& net) {
    if (!net.empty() && !groups.isSupply(net) && gates.count(net)) drivenBy[groups.find(net)].insert(net);
  };
  for (const auto& t : cell.netlist.transistors) {
    note(t.drain);
    note(t.source);
  }
  // Breadth first over (net, stages so far mod 2).
  using State = std::pair<std::string, int>;
  std::map<State, State> from;
  std::queue<std::pair<State, int>> todo;
  const State start{input, 0}, goal{output, inverting ? 1 : 0};
  from[start] = start;
  todo.push({start, 0});
  while (!todo.empty()) {
    auto [state, depth] = todo.front();
    todo.pop();
    if (state == goal && depth > 0) {
      StagePath path;
      for (State s = state; s != start; s = from[s]) path.nets.insert(path.nets.begin(), s.first);
      return path;
    }
    if (depth == maxStages) continue;
    for (const auto& t : cell.netlist.transistors) {
      if (t.gate != state.first) continue;
      std::string g = groups.groupOf(t);
      if (g.empty()) continue;
      for (const auto& net : drivenBy[g]) {
        State next{net, 1 - state.second};
        if (from.count(next)) continue;
        from[next] = state;
        todo.push({next, depth + 1});
      }
    }
  }
  return {};
}

std::vector<const Transistor*> stageDevices(const CellModel& cell, const std::string& input, const StagePath& path,
                                            size_t k) {
  ChannelGroups groups(cell);
  const std::string& driver = k == 0 ? input : path.nets[k - 1];
  const std::string group = groups.find(path.nets[k]);
  std::vector<const Transistor*> out;
  for (const auto& t : cell.netlist.transistors)
    if (t.gate == driver && groups.groupOf(t) == group) out.push_back(&t);
  return out;
}

}  // namespace js
