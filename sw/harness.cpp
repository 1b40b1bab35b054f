#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vbringup_top.h"
#include "verilated.h"

#include "bringup.h"
#include "pll_hal.h"

namespace {

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vbringup_top> top;

[[noreturn]] void stop(const char *reason)
{
  std::fprintf(stderr, "bringup: %s at %.3f ns\n", reason, context->time() * 1e-6);
  std::exit(1);
}

// one time slot of the model
void step()
{
  if (!top->eventsPending()) stop("the model has no pending event");
  context->time(top->nextTimeSlot());
  top->eval();
  if (context->gotError()) stop("the model stopped with an error");
  if (context->gotFinish()) stop("the model finished");
}

// next edge of the reference to the given level
void edge(int level)
{
  while (top->clk == level) step();
  while (top->clk != level) step();
}

// APB setup and access phases from falling edges, half a period away from the logic's edge
void setup(uint32_t offset, int write, uint32_t value)
{
  edge(0);
  top->psel = 1;
  top->penable = 0;
  top->pwrite = write;
  top->paddr = offset & 0xFFu;
  top->pwdata = value;
  top->eval();
  edge(0);
  top->penable = 1;
  top->eval();
}

void release()
{
  edge(0);
  top->psel = 0;
  top->penable = 0;
  top->pwrite = 0;
  top->eval();
}

}  // namespace

extern "C" uint32_t pll_hal_read(uint32_t offset)
{
  setup(offset, 0, 0);
  uint32_t value = top->prdata;
  release();
  return value;
}

extern "C" int pll_hal_write(uint32_t offset, uint32_t value)
{
  setup(offset, 1, value);
  int error = top->pslverr;
  release();
  return error;
}

extern "C" void pll_hal_wait(uint32_t cycles)
{
  for (uint32_t cycle = 0; cycle < cycles; cycle++) edge(1);
}

int main(int argc, char **argv)
{
  context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  top = std::make_unique<Vbringup_top>(context.get());

  top->psel = 0;
  top->penable = 0;
  top->pwrite = 0;
  top->paddr = 0;
  top->pwdata = 0;
  top->eval();
  while (top->rst_n) step();
  while (!top->rst_n) step();

  pll_bringup();

  top->final();
  return 0;
}
