// Issue 17: the kit's ff tables follow the discrete foundry models
// (libs.tech/ngspice); with them the extracted lpflow_clkinvkapwr_2 meets the
// 10 % bar at the worst kit corner of the continuous library (ff_n40C_1v56:
// 9.5 % for this cell, 18.5 % over the 7; reports/extraction.md).
#include <gtest/gtest.h>

#include <cstdio>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "util/FileUtil.h"
#include "verify/KitAgreement.h"

using namespace js;

TEST(ExtractedKitAgreement, ClkinvkapwrAtFfDiscrete) {
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", kitCorner = "ff_n40C_1v56";
  std::string path = test::casesDir() + "/corners/" + kitCorner + "-7x7.corner", text;   // the kit's points only
  ASSERT_TRUE(readFile(path, text));
  Corner corner = CornerReader::parse(text + "\nnetlist = extracted\nmodels = discrete\n", path);
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  CharacterisationResult r = flow.characterise(cell, corner);
  EXPECT_EQ(r.failedRows(), 0u);
  EXPECT_NE(r.deck.text.find("/libs.tech/ngspice/sky130.lib.spice\" ff\n"), std::string::npos);
  EXPECT_NE(r.deck.text.find(" ad="), std::string::npos);
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), kitCorner));
  DelayAgreementResult d = KitAgreement::checkDelayAgreement(r.rows, kit, 0.10);
  EXPECT_EQ(d.points, 98u);
  EXPECT_TRUE(d.pass) << "median |delay error| " << d.medianAbs;
  std::printf("%s extracted, discrete models, at %s: median |delay error| %.1f %% over %zu points\n",
              cell.c_str(), kitCorner.c_str(), 100 * d.medianAbs, d.points);
}
