// Feeds recorded input streams to the RTL and compares every output at every clock

#include <cinttypes>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <memory>
#include <string>

#include "Vqt_logic_cosim.h"
#include "verilated.h"

namespace {

// bits of the wrapper's input vector, and of a recorded row's input word
constexpr uint32_t kClock = 1u << 27;
constexpr uint32_t kResetN = 1u << 26;
constexpr uint32_t kTrimLoad = 1u << 23;
constexpr uint64_t kBusy = 1ull << 28;
constexpr uint64_t kOutputs = (1ull << 38) - 1;

struct Row {
  uint64_t inputs;
  uint64_t outputs;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: %s INDEX STREAM\n", argv[0]);
    return 2;
  }
  std::ifstream index(argv[1]);
  std::FILE* stream = std::fopen(argv[2], "rb");
  if (!index || !stream) {
    std::fprintf(stderr, "cannot open %s or %s\n", argv[1], argv[2]);
    return 2;
  }

  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vqt_logic_cosim>(context.get());

  std::string word, name;
  uint64_t rows = 0, total = 0, cases = 0;
  while (index >> word >> name >> rows) {
    if (word != "case") {
      std::fprintf(stderr, "bad index line at case %" PRIu64 "\n", cases);
      return 2;
    }

    // rst_n high, then low from the first row, so that the asynchronous reset sees its edge
    top->in = kResetN;
    top->eval();

    uint64_t mismatches = 0, got = 0;
    bool busy = true;
    for (uint64_t k = 0; k < rows; ++k) {
      Row row;
      if (std::fread(&row, sizeof row, 1, stream) != 1) {
        std::fprintf(stderr, "stream ends inside case %s\n", name.c_str());
        return 2;
      }
      const uint32_t inputs = static_cast<uint32_t>(row.inputs);
      top->in = inputs;
      top->eval();
      top->in = inputs | kClock;
      top->eval();
      got = top->out & kOutputs;

      if (got != row.outputs) {
        if (mismatches == 0)
          std::printf("first_mismatch %s row %" PRIu64 " expected %" PRIx64 " got %" PRIx64 "\n",
                      name.c_str(), k, row.outputs, got);
        ++mismatches;
      }

      // calibration words whenever cal_busy falls with the trim port idle
      const bool now_busy = (got & kBusy) != 0;
      if (busy && !now_busy && (inputs & kTrimLoad) == 0 && (inputs & kResetN) != 0)
        std::printf("busy_fall %s row %" PRIu64 " cal_n %" PRIu64 " cal_zero %" PRIu64 " cal_fail %" PRIu64 "\n",
                    name.c_str(), k, (got >> 13) & 0x3ff, got & 0x1fff, (got >> 27) & 1);
      busy = now_busy;
    }
    std::printf("case %s rows %" PRIu64 " mismatches %" PRIu64 " final %" PRIx64 "\n", name.c_str(), rows,
                mismatches, got);
    total += rows;
    ++cases;
  }

  if (!index.eof()) {
    std::fprintf(stderr, "bad index line after case %" PRIu64 "\n", cases);
    return 2;
  }
  Row extra;
  if (std::fread(&extra, sizeof extra, 1, stream) == 1) {
    std::fprintf(stderr, "stream holds more rows than the index\n");
    return 2;
  }
  std::fclose(stream);
  top->final();
  std::printf("done cases %" PRIu64 " rows %" PRIu64 "\n", cases, total);
  return 0;
}
