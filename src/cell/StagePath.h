// The channel-connected stages of a cell between one of its inputs and an
// output: the V/T model simulates an arc as that many inverting stages
// (fit/StageModel).  A stage is a channel-connected group of transistors
// (nets joined through drain and source, the supplies not joining); it is
// driven by the nets at its gates and drives the nets of its group that gate
// another stage or are an output pin.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"

namespace js {

struct StagePath {
  // Each stage's output net in order from the input; the last is the output.
  std::vector<std::string> nets;
  size_t stages() const { return nets.size(); }
};

// The shortest stage path from `input` to `output` with an odd number of
// stages when `inverting`, an even one otherwise (a latch's enable reaches
// its output through two stages for one edge and three for the other), at
// most `maxStages`; empty when there is none.
StagePath findStagePath(const CellModel& cell, const std::string& input, const std::string& output, bool inverting,
                        int maxStages);

// The transistors of stage `k` of `path` that its input drives: in the
// channel-connected group of path.nets[k], gated by the net before it
// (`input` for the first).  Their widths are a stage's starting widths.
std::vector<const Transistor*> stageDevices(const CellModel& cell, const std::string& input, const StagePath& path,
                                            size_t k);

}  // namespace js
