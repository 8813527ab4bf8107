#include "fit/StageFit.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include <Eigen/Dense>

#include "util/Error.h"
#include "util/ParallelJobs.h"

namespace js {

namespace {

// Levenberg-Marquardt over parameters split into blocks: a residual group
// depends on the shared parameters and on its own block only, so a block's
// Jacobian columns recompute its group alone.
struct BlockProblem {
  size_t shared = 0;
  std::vector<size_t> blockStart, blockSize;     // per group, into the parameter vector
  std::vector<std::vector<size_t>> rows;         // residual rows of each group
  std::vector<double> step;                      // finite-difference step per parameter
  // Residuals of the groups marked in `groups` written into r (others left).
  std::function<void(const std::vector<double>& p, const std::vector<bool>& groups, Eigen::VectorXd& r)> eval;
  size_t residualCount = 0;
};

// Stops after `iterations`, or once an accepted step gains less than
// `minGain` of the cost.
FitSummary levenbergMarquardt(const BlockProblem& pr, std::vector<double>& p, int iterations, double minGain) {
  const size_t np = p.size(), nr = pr.residualCount, ng = pr.blockStart.size();
  std::vector<bool> all(ng, true);
  Eigen::VectorXd r = Eigen::VectorXd::Zero(Eigen::Index(nr));
  pr.eval(p, all, r);
  double cost = r.squaredNorm();
  double damping = 1e-2;
  FitSummary s;
  for (int it = 0; it < iterations; ++it) {
    s.iterations = size_t(it + 1);
    Eigen::MatrixXd J = Eigen::MatrixXd::Zero(Eigen::Index(nr), Eigen::Index(np));
    for (size_t k = 0; k < np; ++k) {
      std::vector<bool> groups(ng, k < pr.shared);
      size_t owner = ng;
      for (size_t g = 0; g < ng && k >= pr.shared; ++g)
        if (k >= pr.blockStart[g] && k < pr.blockStart[g] + pr.blockSize[g]) owner = g, groups[g] = true;
      std::vector<double> q = p;
      q[k] += pr.step[k];
      Eigen::VectorXd rq = r;
      pr.eval(q, groups, rq);
      if (k < pr.shared) {
        J.col(Eigen::Index(k)) = (rq - r) / pr.step[k];
      } else if (owner < ng) {
        for (size_t row : pr.rows[owner])
          J(Eigen::Index(row), Eigen::Index(k)) = (rq(Eigen::Index(row)) - r(Eigen::Index(row))) / pr.step[k];
      }
    }
    Eigen::MatrixXd JtJ = J.transpose() * J;
    Eigen::VectorXd g = J.transpose() * r;
    bool improved = false;
    for (int tries = 0; tries < 8 && !improved; ++tries) {
      Eigen::MatrixXd A = JtJ;
      for (Eigen::Index d = 0; d < A.rows(); ++d) A(d, d) += damping * std::max(JtJ(d, d), 1e-12);
      Eigen::VectorXd delta = A.ldlt().solve(-g);
      std::vector<double> q = p;
      for (size_t k = 0; k < np; ++k) q[k] += delta(Eigen::Index(k));
      Eigen::VectorXd rq = Eigen::VectorXd::Zero(Eigen::Index(nr));
      pr.eval(q, all, rq);
      double c = rq.squaredNorm();
      if (std::isfinite(c) && c < cost) {
        double gain = (cost - c) / cost;
        p = q;
        r = rq;
        cost = c;
        damping = std::max(damping / 3, 1e-7);
        improved = true;
        if (gain < minGain) it = iterations;   // converged
      } else {
        damping *= 4;
      }
    }
    if (!improved) break;
  }
  s.points = nr;
  s.rms = nr ? std::sqrt(cost / double(nr)) : 0;
  s.worst = nr ? r.cwiseAbs().maxCoeff() : 0;
  return s;
}

}  // namespace

FitSummary DeviceLawFit::fit(DeviceLaw& law, const std::vector<DeviceSample>& samples) {
  if (samples.size() < size_t(DeviceLaw::kParameters))
    throw FlowError(3538, "device law fit", "fewer samples than parameters");
  BlockProblem pr;
  pr.shared = DeviceLaw::kParameters;
  pr.residualCount = samples.size();
  pr.step = {1e-3, 1e-4, 1e-3, 1e-3, 1e-3, 1e-4, 1e-3, 1e-3, 1e-3};
  pr.eval = [&](const std::vector<double>& p, const std::vector<bool>&, Eigen::VectorXd& r) {
    DeviceLaw l;
    l.set(p);
    for (size_t i = 0; i < samples.size(); ++i) {
      double m = l.current(samples[i].vgs, samples[i].vds, samples[i].temp);
      r(Eigen::Index(i)) = m > 0 ? std::log(m / samples[i].current) : 50.0;
    }
  };
  std::vector<double> p = law.get();
  FitSummary s = levenbergMarquardt(pr, p, kIterations, 1e-6);
  law.set(p);
  return s;
}

FitSummary StageFit::fit(DeviceLaw& nmos, DeviceLaw& pmos, std::vector<StageChain>& chains,
                         const std::vector<StageSample>& samples, const Thresholds& th, unsigned jobs,
                         bool devicesFree) {
  // Shared: every device-law number but ln beta (the chains' widths carry it).
  const size_t perDevice = DeviceLaw::kParameters - 1;
  BlockProblem pr;
  pr.shared = devicesFree ? 2 * perDevice : 0;
  std::vector<double> p;
  const std::vector<double> deviceSteps = {1e-4, 1e-3, 1e-3, 1e-3, 1e-4, 1e-3, 1e-3, 1e-3};
  if (devicesFree) {
    for (const DeviceLaw* d : {&nmos, &pmos}) {
      auto v = d->get();
      p.insert(p.end(), v.begin() + 1, v.end());
      pr.step.insert(pr.step.end(), deviceSteps.begin(), deviceSteps.end());
    }
  }
  for (const auto& c : chains) {
    pr.blockStart.push_back(p.size());
    auto v = c.get();
    pr.blockSize.push_back(v.size());
    p.insert(p.end(), v.begin(), v.end());
    // Finite-difference steps: 1e-4 V for a threshold shift, 1e-3 in log.
    for (size_t k = 0; k < v.size(); ++k) pr.step.push_back(StageChain::isThresholdShift(k) ? 1e-4 : 1e-3);
  }
  pr.rows.assign(chains.size(), {});
  for (size_t i = 0; i < samples.size(); ++i) {
    pr.rows[samples[i].chain].push_back(2 * i);
    pr.rows[samples[i].chain].push_back(2 * i + 1);
  }
  pr.residualCount = 2 * samples.size();
  auto unpack = [&](const std::vector<double>& q, DeviceLaw& n, DeviceLaw& pm, std::vector<StageChain>& cs) {
    n = nmos;
    pm = pmos;
    if (devicesFree) {
      std::vector<double> a = n.get(), b = pm.get();
      std::copy(q.begin(), q.begin() + long(perDevice), a.begin() + 1);
      std::copy(q.begin() + long(perDevice), q.begin() + long(2 * perDevice), b.begin() + 1);
      n.set(a);
      pm.set(b);
    }
    cs = chains;
    for (size_t c = 0; c < cs.size(); ++c)
      cs[c].set(std::vector<double>(q.begin() + long(pr.blockStart[c]), q.begin() + long(pr.blockStart[c] + pr.blockSize[c])));
  };
  pr.eval = [&](const std::vector<double>& q, const std::vector<bool>& groups, Eigen::VectorXd& r) {
    DeviceLaw n, pm;
    std::vector<StageChain> cs;
    unpack(q, n, pm, cs);
    StageSimulator sim(n, pm, th);
    std::vector<size_t> todo;
    for (size_t i = 0; i < samples.size(); ++i)
      if (groups[samples[i].chain]) todo.push_back(i);
    std::vector<std::function<void()>> work;
    for (size_t k = 0; k < todo.size(); ++k) work.push_back([&, k]() {
      const StageSample& s = samples[todo[k]];
      StageResult res = sim.run(cs[s.chain], s.vdd, s.temp, s.slew, s.load);
      double rd = kMissResidual, rt = kMissResidual;
      if (res.ok && res.transition > 0) {
        rd = (res.delay - s.delay) / s.transition;
        rt = std::log(res.transition / s.transition);
      }
      r(Eigen::Index(2 * todo[k])) = rd;
      r(Eigen::Index(2 * todo[k] + 1)) = rt;
    });
    runParallel(work, jobs);
  };
  FitSummary s = levenbergMarquardt(pr, p, kIterations, kMinGain);
  std::vector<StageChain> cs;
  DeviceLaw n, pm;
  unpack(p, n, pm, cs);
  nmos = n;
  pmos = pm;
  chains = cs;
  return s;
}

}  // namespace js
