#include "app/Commands.h"
#include "util/Error.h"

namespace js {

int runDeviceCommand(int, char**) {
  throw FlowError(2, "command line", "this command is not built yet");
}

}  // namespace js
