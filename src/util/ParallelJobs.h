// Runs independent jobs (ngspice decks) on up to `jobs` threads.  The first
// exception (in job order) is rethrown after every thread has finished.
#pragma once
#include <atomic>
#include <exception>
#include <functional>
#include <thread>
#include <vector>

namespace js {

inline void runParallel(const std::vector<std::function<void()>>& work, unsigned jobs) {
  std::vector<std::exception_ptr> errors(work.size());
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t i = next++; i < work.size(); i = next++) {
      try {
        work[i]();
      } catch (...) {
        errors[i] = std::current_exception();
      }
    }
  };
  if (jobs < 1) jobs = 1;
  std::vector<std::thread> threads;
  for (unsigned t = 1; t < jobs && t < work.size(); ++t) threads.emplace_back(worker);
  worker();
  for (auto& t : threads) t.join();
  for (auto& e : errors)
    if (e) std::rethrow_exception(e);
}

}  // namespace js
