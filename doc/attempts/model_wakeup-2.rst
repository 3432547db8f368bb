Model wake-up, attempt 2
========================

Row: model_wakeup, the model's wake-up time within 15 % of the transistors', normal mode, every corner.

Starting point
   Attempt 1: with the cascode gate's lag alone the model woke 30.4 % late at tt, because its start-up surge had mostly died away by the time the cascodes opened.

Change
   The surge now starts where the bias record's share passes half its peak on the way up, surge_delay after pd falls, instead of with the bias. Its height and area are the record's, as before, so the lp switch gate's charge and the fitted head start do not change. The cascode gate of attempt 1 stays. Both delays come from the bias record (bench/bias_modes.sp), and nothing is fitted on the wakeup deck.
   The cascode state is read into a variable before it scales the fold's current into the first stage. Written as V(cascode) in the two contributions, the compiled model's AC response at rest differed between the two sides and moved the 2 pF phase margin by 0.15 deg, although the state sits at exactly 1 there (attempt 1's runs carry that error in their AC figures).

Result
   ``signoff sim signoff/arudriver.toml model --corner C -j 1`` on commit 7baa792, each corner:

   ======== ========== ========= ======= ============= ============== ============
   Corner   Transistor Model     Error   bias starts   surge starts   cascodes open
   ======== ========== ========= ======= ============= ============== ============
   tt       0.604 us   0.657 us  8.9 %   0.281 us      0.323 us       0.349 us
   ss_cold  0.758 us   0.874 us  15.3 %  0.331 us      0.372 us       0.403 us
   ff_hot   0.488 us   0.511 us  4.8 %   0.234 us      0.278 us       0.300 us
   fs_cold  0.432 us   0.418 us  3.2 %   0.225 us      0.256 us       0.277 us
   sf_hot   0.792 us   0.910 us  14.9 %  0.340 us      0.397 us       0.427 us
   ======== ========== ========= ======= ============= ============== ============

   The delays are times after pd falls. Every other model row is met at all five corners in the same runs, and the loop-gain, noise, CM and settling figures at tt are those of the model before the change. lp_model_wakeup lies between 2.7 and 12.2 %, model_mode_change_in between 1.2 and 8.7 % and model_mode_change_out between 2.5 and 9.0 %. The bench took 3 min 11 s at tt against 3 min 5 s before.
   The model now wakes late at the slow corners. It leaves at the right time, but its outputs start from about 0.3 V of differential, where the transistors' output stage has pulled both outputs together while it drew 1.7 mA, and then slew at about 10 V/us against the transistors' 12 to 16 V/us. The change is kept.
