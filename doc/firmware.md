# shoclk bring-up code

The bring-up code in `firmware/` is C99 that brings the synthesiser up through shoclk_ctrl's
register block and keeps it locked for the tile's power manager. It uses no dynamic memory and
nothing of libc beyond `<stdint.h>`, `<stddef.h>` and `<stdbool.h>`; `make firmware` builds
`firmware/shoclk.c` with gcc -std=c99 -Wall -Wextra -Werror -pedantic -O2 and fails if the object
calls anything outside itself. The platform hands it a `struct shoclk_device` with three hooks, a
register read and a register write that each report pslverr, and a wait of some microseconds, with
its pclk in MHz, the drift margin and the reference timeout for TIMING. The code keeps its own
copy of CTRL, the override's state and the table of the last search in the same structure.

The code has no clock. It polls STATUS once a wait of `SHOCLK_POLL_US` (1 us), and every timeout
is a count of waits. It reads the sequencer's state from STATUS bits 11:8: the search is seen as the
states SETTLE, COUNT and CHOOSE, its end as any later state, and a held ratio as HOLD with busy low
and ratio_unavailable set. During the search it reads COUNTS at every wait, so it keeps all twelve
counts (each stays in COUNTS for 6.1 us).

The register constants are macros in `firmware/shoclk.h`. The tests compare every address, bit and
field the code uses with `model/registers.hpp` by static_assert, so the two copies cannot drift
apart without the test build failing.

## Functions

| Function | Does | Returns |
|---|---|---|
| `shoclk_power_up` | writes TIMING, sets enable in CTRL keeping its ratio and irq enables, waits until the state leaves OFF and POWER | ok; timeout or reference absent when the wait runs out; bus error |
| `shoclk_search(ratio)` | writes CTRL with enable, start and the ratio, waits for the search to begin and end, reads COUNTS on the way and BANDS and TRIMS at the end | ok; calibration failed when no ratio is available or no band's counts rise from tap to tap; ratio unavailable when the search's ratio has no band (the sequencer holds); bad ratio without a bus access; busy with the override on; timeout, reference absent, bus error |
| `shoclk_read_table` | reads BANDS and TRIMS into the table | ok, bus error |
| `shoclk_set_ratio(ratio)` | writes the ratio to CTRL | ok after the write; bad ratio, or ratio unavailable when the table marks it so, both without a bus access; busy with the override on; bus error |
| `shoclk_wait_for_lock(waits)` | polls STATUS for lock within the given waits; reads the table again if a search passed | ok; ratio unavailable when the sequencer holds on the ratio, calibration failed when it holds with no ratio available; timeout or reference absent; bus error |
| `shoclk_override_trim(trim)` | writes OVERRIDE with enable, the band of the present ratio from the table, the trim, cp_en 1, pre_en 0 | ok; busy outside LOCKED; bad trim above 15; bus error |
| `shoclk_release_override` | writes OVERRIDE 0, so the sequencer's band and trim return | ok, bus error |
| `shoclk_service` | for the power manager: reads STATUS and recovers from a loss of reference or a loss of lock | below |

On a loss of reference the service routine clears the sticky flag and remembers the state STATUS
showed. The sequencer and the status crossing stop with the reference, so that state stays until
the reference returns, when the sequencer goes to REF_WAIT. The routine takes a change of state or
lock as the return. If neither comes within `SHOCLK_RETURN_WAITS` it reports reference absent and
keeps the loss in the device structure, so that the next call goes on waiting for the return
without the flag. After the return it waits for lock, through a repeated search if the loss cut one
short, and reads the table again. A loss in OFF, IDLE or HOLD is cleared and reported ok, since
the sequencer runs nothing there and STATUS would show no return.

On a loss of lock it clears the flag and waits for the controller's own search and relock. If lock
does not come, it starts a search itself and waits for lock once more. Either way it reads the table
again. With no flag set it returns ok.

## Status codes

| Code | Meaning |
|---|---|
| `SHOCLK_OK` | done; a wait ended in the state it waited for |
| `SHOCLK_TIMEOUT` | a wait ran out with no loss of reference flagged |
| `SHOCLK_CALIBRATION_FAILED` | the search ended with no ratio available, or the counts rise from tap to tap in no band; the loop is held open |
| `SHOCLK_RATIO_UNAVAILABLE` | no band covers the requested ratio; other ratios may still be used |
| `SHOCLK_BAD_RATIO` | a ratio outside 6 to 12, refused without a bus access |
| `SHOCLK_BUS_ERROR` | an access answered pslverr; the function stops at that access |
| `SHOCLK_REFERENCE_ABSENT` | a wait ran out with loss of reference flagged, or the sequencer has not moved since the loss |
| `SHOCLK_BUSY` | a request that needs LOCKED came in another state, or a change came with the override on |
| `SHOCLK_BAD_TRIM` | a trim code above 15, refused without a bus access |

The controller marks a band eligible only where its counts rise, so the count test agrees with
BANDS whenever the code saw every count; it reads the same fact from COUNTS for the bring-up log.

## Timeouts

Each is the controller's time at 50 MHz, doubled and rounded up to whole waits of 1 us.

| Constant | Waits | From |
|---|---|---|
| `SHOCLK_BIAS_WAITS` | 11 | bias wait after enable, 256 cycles. Power-up waits at least twice the TIMING timeout at the device's pclk as well, so a missing reference is flagged first. |
| `SHOCLK_SEARCH_START_WAITS` | 41 | the return wait, at most 1024 cycles, the longest a state defers a start |
| `SHOCLK_SEARCH_WAITS` | 163 | whole search of 3672 cycles (73.4 us) and the choice of at most about 400 |
| `SHOCLK_LOCK_WAITS` | 41 | lock timeout of 1024 cycles after a release or change, after which the controller searches again |
| `SHOCLK_RELOCK_WAITS` | 82 | wait after the reference returns, at most 1024 cycles, and the lock timeout of 1024 |
| `SHOCLK_RETURN_WAITS` | 2 | REF_WAIT shows within about 0.3 us of the return: two reference cycles and the status crossing |

A wait for lock in the service routine counts the waits spent in a search against
`SHOCLK_SEARCH_WAITS` and the rest against its lock budget.

## Tests

`tests/firmware/firmware_tests.cpp` links the C object, built by gcc, with the loop model. The
code's reads and writes go to the Verilated controller's APB port through `Loop::read` and
`Loop::write`, its waits run the model with `Loop::run_for`, and the harness counts the accesses.
A pslverr answers the hook as a bus error; any other error of the model ends the case as failed.
Every case judges the outcome on the model's state: the lock, clk_en, band, trim, cp_en and
pre_en pins, the divider's ratio, the ring's frequency averaged over 20 reference cycles, and
STATUS, BANDS, TRIMS, COUNTS, CTRL and TIMING read from the model, never the code's return value
alone. "Locked at N" below means the lock and clk_en pins high, the ring within 0.1% of N x 50 MHz,
the divider at N, the band and trim pins equal to the code's table, the state LOCKED, and the
table equal to BANDS and TRIMS, 2 us after the lock wait. `make test-firmware` runs them on
`tests/cases/logic/` and on `tests/cases/firmware/flat_ring.params`, which
`tests/cases/firmware/make_cases.sh` writes from the typical file with every band flat at its
frequency at the middle tap.

| Case | Checks against the model |
|---|---|
| power_up_ratio6 to 12 | power-up, search and lock wait ok; locked at N; all twelve counts seen, the last equal to COUNTS; no loss flag |
| ratio_changes | all 42 ordered changes between 6 and 12 through `shoclk_set_ratio` and the lock wait: clk_en and lock low just after the write, locked at the new ratio after each, no loss of lock |
| reference_loss_in_lock | pclk 100 MHz, reference stopped for 10 us in lock at 12: the service routine 4 us in reports reference absent with the lock and clk_en pins low; after the return it reports ok, locked at 12, the flag clear |
| drift_beyond_band | drift.params, margin 5: ring slowed to 0.7 times over 200 us, loss of lock flagged; the service routine reports ok, locked at 12 in another band, the table equal to BANDS and TRIMS and the band pin |
| uncovered_ratio | uncovered.params: the search at 12 reports ratio unavailable, HOLD with ratio_unavailable, clk_en and lock low, the table equal to BANDS; ratio 10 then locked; ratio 12 refused from lock with no bus access, still locked at 10 |
| calibration_failed_slow_ring | ring at 0.3 times: the search reports calibration failed, cal_fail set, HOLD, clk_en and lock low, no ratio available in BANDS |
| calibration_failed_flat_ring | flat_ring.params: calibration failed, cal_fail set, clk_en and lock low, all twelve counts seen and rising in no band, the last equal to COUNTS |
| lock_wait_timeout | a change from 6 to 12 and a lock wait of one wait: timeout with the lock pin low; the full wait then locked at 12 |
| power_up_without_reference | reference stopped before power-up: reference absent, lock and clk_en low, pd low, loss of reference in STATUS, the state OFF |
| bad_ratio | ratios 5 and 13 to `shoclk_set_ratio` and `shoclk_search`: bad ratio with no bus access, CTRL still at 12, still locked at 12 |
| bus_error | device mapped 0x20 high: power-up reports bus error after its one write, CTRL and TIMING at reset, pd high; an unaligned STATUS read in the lock wait reports bus error without a wait |
| trim_override | in lock at 12 the trim four codes off the table's: the trim pin takes it, band pin unchanged, cp_en high and pre_en low, lock and clk_en high, the ring within 0.1% of 600 MHz after 20 us, no loss of lock; a change refused as busy; after the release locked at 12 on the table's trim and OVERRIDE 0; during a change to 10 the override refused as busy with OVERRIDE 0, then locked at 10 |

A case that fails stays in the list. reference_loss_in_lock fails on its clk_en check alone and is
listed in the tests as a known miss, which is printed and does not fail the run: the controller
keeps clk_en high while the reference is away, because the sequencer that drives it stops with the
reference and clk_en falls only with a ratio write or enable, so the tile's clock runs on at the
held vctrl as the shoclk controller's section Loss of reference describes. The lock pin is low and
the relock after the return passes. Whether the tile's clock should stop during a loss is open in
`signoff/pending` (firmware_reference_loss_clock) with the controller's repairs.

Results of `make test-firmware` at commit d76da9c, on the parameter files in `tests/cases/logic/`
and `tests/cases/firmware/`:

| Case | Result |
|---|---|
| power_up_ratio6 to 12 | pass |
| ratio_changes | pass |
| reference_loss_in_lock | known miss: clk_en high with the reference away |
| drift_beyond_band | pass |
| uncovered_ratio | pass |
| calibration_failed_slow_ring | pass |
| calibration_failed_flat_ring | pass |
| lock_wait_timeout | pass |
| power_up_without_reference | pass |
| bad_ratio | pass |
| bus_error | pass |
| trim_override | pass |
| closing lines | 1 known misses, 17 passed, 0 failed |
| build from clean, make -j2 | 11 s, 19 s of CPU |
| run | 4.2 s |
