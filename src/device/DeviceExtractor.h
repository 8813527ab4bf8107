// Subthreshold and threshold parameters of one device from its Id-Vgs
// characteristics.  All voltages and currents are magnitudes (a PMOS curve
// is stored as |V_gs|, |I_d|), and the current is the channel current
// (read at the source, so drain junction and GIDL leakage are excluded).
#pragma once
#include <vector>

namespace js {

struct IvCurve {
  double vds = 0;                // |V_ds|, V
  std::vector<double> vgs, id;   // |V_gs| ascending (V), channel current (A)
};

struct SwingPoint {
  double s = 0;     // V/decade
  double vgs = 0;   // centre of the window with the steepest log slope
  double id = 0;
};

class DeviceExtractor {
public:
  static double thermalVoltage(double tempC);   // kT/q, V
  // Smallest subthreshold swing: the steepest least-squares slope of
  // log10(I) over any `window` consecutive points (all above idFloor).
  // FlowError 1110 if no window qualifies.
  static SwingPoint minimumSwing(const IvCurve& c, double idFloor, int window = 5);
  // DIBL factor eta (V/V): the V_gs shift, at one subthreshold current, of
  // the characteristic at high |V_ds| against the one at low |V_ds|, over
  // the V_ds difference.  Both currents are first divided by
  // (1 - exp(-V_ds / (kT/q))), the diffusion factor that Eq. 1 leaves out,
  // so a low V_ds of 50 mV does not read as DIBL.  The current level is the
  // low curve's steepest point, raised to half a decade above the high
  // curve's current at V_gs = 0 when needed.  FlowError 1111 if the level is
  // not reached on both curves.
  static double dibl(const IvCurve& low, const IvCurve& high, double tempC, double idFloor,
                     double* levelOut = nullptr);
  // V_T by maximum-transconductance linear extrapolation of a low-|V_ds|
  // curve: V_gs(gm max) - I_d/gm - V_ds/2.  FlowError 1112 on a curve
  // without an interior maximum.
  static double thresholdElr(const IvCurve& low);
  // I_d at a V_gs inside the curve, by interpolation of log(I_d).  FlowError 1113 outside.
  static double currentAt(const IvCurve& c, double vgs);
  // First V_gs where I_d reaches `id` (log interpolation).  FlowError 1113 if never.
  static double vgsAt(const IvCurve& c, double id);
};

}  // namespace js
