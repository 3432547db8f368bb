Model wake-up, attempt 1
========================

Row: model_wakeup, the model's wake-up time within 15 % of the transistors', normal mode, every corner.

Starting point
   The model woke 0.08 to 0.14 us early: 17.1 % at tt (0.501 against 0.604 us), 19.0 % at ss_cold, 16.6 % at ff_hot, 22.0 % at fs_cold and 9.0 % at sf_hot (``signoff sim signoff/arudriver.toml model``, each corner).

Cause
   A transistor run of the wakeup deck at tt, low case, with the bias lines, the class-AB gates and the cascode nodes saved, shows vbn up at 10.18 us and vbp falling from 10.20 us, but vcn, the NMOS cascode gate, rising only from 10.30 us and reaching 1 V at 10.36 us. MP4 feeds vcn from vbp, so vcn waits for vbp. Until it is up, the fold's NMOS cascodes pass nothing, the class-AB gates sit where the floating pairs put them with both output devices on (1.7 mA from the supply), and the outputs do not move. The output leaves at 10.35 us, when vcn is up, and swings through the CM excursion to 2.3 V.
   The bias record (bench/bias_modes.sp) holds the same lag. Its NMOS cascode copies on vcn pass 10 % of their rest current 0.068 us after the bias share does (0.349 against 0.281 us after pd falls, tt).

Change
   bench/bias_modes.sp now writes the current of the vcn copies as a third column. fit_cascode in model/fit.py reads their delay and time constant from the last rise through 10 and 50 % of their rest current before their peak, since a glitch at the pd edge passes 10 % first and the copies overshoot 150 times their rest current. The model's new cascode state opens at cascode_delay as the wake node passes the level that it reaches then, and gates the fold's current into the first stage (gmc into xp). Nothing is fitted on the wakeup deck.

Result
   A first run read the 10 % mark on the glitch, which gave a cascode_delay equal to the bias's own and a 0.59 us time constant, a slow opening instead of a late one (8.9 % late at tt, same command). That fit was wrong and is not kept.
   With the last rise read, at tt (``signoff sim signoff/arudriver.toml model --corner tt``, cascode_delay 0.349 us) the model woke in 0.788 us, 30.4 % late. The output leaves at 10.35 us as on the transistors, but then settles at about the closed-loop rate. The model's start-up surge starts with the bias and has fallen to less than half by the time the cascodes open, where the bias record's share peaks 0.08 us after the bias starts, at about 10.36 us, close to the opening. The change is kept, with the surge moved (attempt 2).
