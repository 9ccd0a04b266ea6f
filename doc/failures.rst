Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was made.

Measurement code
----------------

Tone amplitude read low over short windows
   The first ``tone_amplitude`` fitted a line to the window and then took one DFT bin. Over two cycles the line took
   part of the sine, and a 1 mV tone read 0.907 mV (0.996 mV over ten cycles). The offset, slope and the tone's two
   quadratures are now fitted together by least squares on a uniform grid, and a two-cycle test catches the old method.

Waveform reader took one layout only
   ``wave.read`` first read only ngspice's paired time/value columns, while the loop bench writes with
   ``wr_singlescale`` (one time column). Both layouts are now read, told apart by whether the even columns repeat the
   time column, and a live ngspice run of each is in the tests.

Memory report read as a figure
   ``spice.figures`` took ngspice's closing line ``Stack = 0 bytes.`` as a figure named ``stack``. The memory report's
   lines are now skipped.
