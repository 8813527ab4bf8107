#include "device/DeviceSweep.h"

#include <cmath>
#include <sstream>

#include "cell/Netlist.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {


std::string num(double v) { return formatDouble(v, 10); }
// Instance geometry in um, as the kit netlists write it under scale=1e-6.
std::string microns(double metres) { return formatDouble(metres * 1e6, 8); }

std::string shortModel(const std::string& model) {
  const std::string prefix = "sky130_fd_pr__";
  return model.rfind(prefix, 0) == 0 ? model.substr(prefix.size()) : model;
}

bool sameSize(const DeviceSize& d, const std::string& model, double w, double l) {
  return d.model == model && std::fabs(d.w - w) < 1e-12 && std::fabs(d.l - l) < 1e-12;
}


}  // namespace

bool DeviceSize::isPmos() const { return model.find("pfet") != std::string::npos; }

std::string DeviceSize::label() const {
  return shortModel(model) + " W=" + formatDouble(w * 1e6, 6) + " L=" + formatDouble(l * 1e6, 6);
}

size_t DeviceGrid::vgsPoints() const { return size_t(std::llround(vgsStop / vgsStep)) + 1; }
size_t DeviceGrid::vdsPoints() const {
  return size_t(std::llround((vdsStop - vdsStart) / vdsStep)) + 1;
}
size_t DeviceGrid::vdsIndex(double v) const {
  double k = (v - vdsStart) / vdsStep;
  long r = std::lround(k);
  if (r < 0 || size_t(r) >= vdsPoints() || std::fabs(k - double(r)) > 1e-6)
    throw FlowError(1120, "device grid", "|Vds|=" + num(v) + " V is not a swept drain bias");
  return size_t(r);
}

std::vector<DeviceSize> DeviceSweep::sizesInCells(const std::string& netlistPath,
                                                  const std::vector<std::string>& cells,
                                                  const std::map<std::string, std::string>& alsoAt) {
  std::vector<DeviceSize> sizes;
  for (const auto& cell : cells) {
    Subckt s = NetlistReader::readCell(netlistPath, cell);
    for (const auto& t : s.transistors) {
      DeviceSize* found = nullptr;
      for (auto& d : sizes)
        if (sameSize(d, t.model, t.w, t.l)) found = &d;
      if (!found) {
        sizes.push_back({t.model, t.w, t.l, {}});
        found = &sizes.back();
      }
      if (found->usedBy.empty() || found->usedBy.back() != cell) found->usedBy.push_back(cell);
    }
  }
  std::vector<DeviceSize> extra;
  for (const auto& kv : alsoAt)
    for (const auto& d : sizes)
      if (d.model == kv.second) extra.push_back({kv.first, d.w, d.l, {}});
  sizes.insert(sizes.end(), extra.begin(), extra.end());
  return sizes;
}

std::string DeviceSweep::resultFile(double temp) { return resultPrefix + num(temp) + ".txt"; }

std::vector<std::string> DeviceSweep::resultFiles(const DeviceGrid& grid) {
  std::vector<std::string> files;
  for (double t : grid.temps) files.push_back(resultFile(t));
  return files;
}

std::string DeviceSweep::writeDeck(const std::string& model, const std::vector<DeviceSize>& sizes,
                                   const DeviceGrid& grid, const std::string& modelLib,
                                   const std::string& process) {
  TemplateText tDeck = TemplateText::load("device_iv.sp");
  TemplateText tN = TemplateText::load("device_instance_n.sp");
  TemplateText tP = TemplateText::load("device_instance_p.sp");
  TemplateText tCurrent = TemplateText::load("device_current.sp");
  TemplateText tCopy = TemplateText::load("device_copy.sp");
  std::ostringstream devices, currents, copies;
  std::string columns, temps;
  for (size_t k = 0; k < sizes.size(); ++k) {
    const DeviceSize& d = sizes[k];
    if (d.model != model) throw FlowError(1124, model, "size of another model in the deck: " + d.label());
    std::map<std::string, std::string> slots = {
        {"K", std::to_string(k)}, {"MODEL", d.model}, {"W", microns(d.w)}, {"L", microns(d.l)}};
    devices << (d.isPmos() ? tP : tN).fill(slots);
    currents << tCurrent.fill({{"K", std::to_string(k)}});
    copies << tCopy.fill({{"K", std::to_string(k)}});
    columns += (columns.empty() ? "" : " ") + std::string("id_") + std::to_string(k) + " is_" +
               std::to_string(k);
  }
  for (double t : grid.temps) temps += (temps.empty() ? "" : " ") + num(t);
  return tDeck.fill({{"MODEL", model},
                     {"PROCESS", process},
                     {"MODEL_LIB", modelLib},
                     {"VDS_START", num(grid.vdsStart)},
                     {"VDS_STEP", num(grid.vdsStep)},
                     {"VDS_STOP", num(grid.vdsStop)},
                     {"VGS_STEP", num(grid.vgsStep)},
                     {"VGS_STOP", num(grid.vgsStop)},
                     {"DEVICES", chop(devices.str())},
                     {"TEMP_LIST", temps},
                     {"CURRENTS", chop(currents.str())},
                     {"COPIES", chop(copies.str())},
                     {"RESULT_PREFIX", resultPrefix},
                     {"COLUMNS", columns}});
}

std::vector<DeviceCurves> DeviceSweep::read(const WrdataTable& table,
                                            const std::vector<DeviceSize>& sizes,
                                            const DeviceGrid& grid, const std::string& name) {
  const size_t nVgs = grid.vgsPoints(), nVds = grid.vdsPoints();
  if (table.rows() != nVgs * nVds)
    throw FlowError(1125, name, "expected " + std::to_string(nVgs * nVds) + " rows, found " +
                                        std::to_string(table.rows()));
  const auto& vgs = table.column("vgs");
  const auto& vds = table.column("vds");
  // The sweep order is the deck's: V_gs inner, V_ds outer.  Check it.
  for (size_t j = 0; j < nVds; ++j)
    for (size_t i = 0; i < nVgs; ++i) {
      size_t r = j * nVgs + i;
      if (std::fabs(vgs[r] - grid.vgsStep * double(i)) > 1e-6 || std::fabs(vds[r] - grid.vds(j)) > 1e-6)
        throw FlowError(1126, name, "row " + std::to_string(r) + " is not at vgs=" +
                                            num(grid.vgsStep * double(i)) + " vds=" + num(grid.vds(j)));
    }
  std::vector<DeviceCurves> out(sizes.size());
  for (size_t k = 0; k < sizes.size(); ++k) {
    const auto& id = table.column("id_" + std::to_string(k));
    const auto& is = table.column("is_" + std::to_string(k));
    for (size_t j = 0; j < nVds; ++j) {
      IvCurve ch, dr;
      ch.vds = dr.vds = grid.vds(j);
      for (size_t i = 0; i < nVgs; ++i) {
        size_t r = j * nVgs + i;
        ch.vgs.push_back(grid.vgsStep * double(i));
        dr.vgs.push_back(grid.vgsStep * double(i));
        ch.id.push_back(is[r]);
        dr.id.push_back(id[r]);
      }
      out[k].channel.push_back(std::move(ch));
      out[k].drain.push_back(std::move(dr));
    }
  }
  return out;
}

}  // namespace js
