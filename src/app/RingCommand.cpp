// joulescale ring: placeholder until RingOscillator lands.
#include "app/Commands.h"
namespace js {
const char* kRingHelp = "usage: joulescale ring\n";
int runRingCommand(int, char**) { return 2; }
}  // namespace js
