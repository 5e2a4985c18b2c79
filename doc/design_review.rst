Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification without simulating. Each case below held
for the plan as it stood; none of the parts it concerns (the control logic, its lock detection and
its flow) was built when it was entered, so each rule went into the logic's description (the page
"The control logic: its description") and each case onto the pending list, to be tested when the
logic is built. No limit was eased.

Case 1: LOCK stays high while the loop slips cycles
---------------------------------------------------

If the ring drifts until WELL reaches the end of its span and settles 1% low, a 64-cycle FB window
counts 63 or 64 edges, so the plan's loss-of-lock test (two windows off by two or more) never fires;
LOCK stays high while the loop slips a reference cycle every hundred. Rule added: loss of lock also
when the edge error stays outside the lock window for 4 consecutive reference cycles; the count
test stays for large errors. Pending: ``case_lol_slow_slip``.

Case 2: the lock window had no width and no signal
--------------------------------------------------

The plan's lock rule named a window but gave it no width, and nothing returned the edge error to
the logic, whose REF-sampled view of FB resolves only about 10 ns; a loop still 0.5% off could raise
LOCK early and ``lock_time`` would pass on it. Rule added: the window is ±0.5 ns, detected in
``pll_analog`` from the detector's UP and DN pulses and returned as ``INWIN``; the model uses the same
detector for ``lock_time``. Pending: ``case_lock_window`` (the detector is not drawn in transistors
yet).

Case 3: the FB counter had no speed requirement
-----------------------------------------------

The natural constraint of the FB domain is the 20 ns of FB in lock, but the band search and the gain
trim count FB (or a prescaled ÷2 output) at up to several times that rate at fast corners; a routed
counter that meets 20 ns miscounts there and picks a wrong band or pump current. Rule added: the FB
domain is constrained at the highest frequency of any trial band, preset and ratio over all corners
(from the ring bench's nine-point run), and the gate simulation runs at that rate with routed
delays. Pending: ``case_fb_counter_speed``.
