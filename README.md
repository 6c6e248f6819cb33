# derivedphaseclock

derivedphaseclock is an integer-N charge-pump PLL clock multiplier IP on SKY130 at 1.8 V (5% either way) for -40 to 125 °C. It multiplies a 50 MHz reference by N = 12 to 16 and delivers eight phases 45° apart at 600 to 800 MHz, one to each sampler of the serial receive lanes. The oscillator is a four-stage pseudo-differential ring whose eight nodes give the eight phases. The divider is built on the eight-transistor single-clock dynamic flop of "High Performance Dual-Modulus Prescaler with Low Power D-flipflops" (sections II.2 and III.1), with a 4/5 synchronous core followed by asynchronous program and swallow counters of the same flops, N = 4P+S.

```
            +-------+  up/down  +-------------+ vctrl +------------------------------+
 ref ------>|  pfd  |---------->| charge_pump |---+-->| oscillator: ring, 3-bit bank,|--> phase[7:0]
            +-------+           +-------------+   |   | lvt source on vctrl, buffers |
               ^   phase_ok        ^ code[1:0]    |   +------------------------------+
               |                   | iref         |    loop_filter (R, C1, C2)    | div_clock
               |                 +------+         |    cap_top <-- trim_ladder    v
               |                 | bias |         |
               |                 +------+         |
               |   div  +--------------------------------+                       |
               +--------| divider: prescaler45 (4/5) and  |<----------------------+
                        | program/swallow counters, P, S  |
                        +--------------------------------+
```

The ring slows as vctrl rises, so an up pulse (reference early) sinks current from vctrl. The circuits are hand-written SPICE under `circuits/`, one block a file, and the benches are ngspice decks under `benches/`.

## Results

RESULTS_TABLE

## Use

The sign-off tool `signoff` is needed, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the closed transistor loop at the typical corner with its oscillator search:

    make loop            # signoff sim signoff/pll.toml loop --corner tt

The tests of the measurement code:

    make test            # python3 -m pytest -q tests

The whole sign-off, as CI runs it, is `signoff run -j "$(nproc)" signoff/pll.toml`. Single block benches run with `make vco CORNER=slow` and the like.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | leaf cells, and the levels ring, oscillator, divider and pll |
| benches | ngspice decks, the bench load sampler_load, and the bring-up models in behavioural |
| scripts | measurement code and the loop bench |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, loop notes and design failure notes |

Python 3.11 with numpy, scipy, pytest and matplotlib is used (`requirements.txt`).
