Model wake-up, attempt 3
========================

Row: model_wakeup, the model's wake-up time within 15 % of the transistors', normal mode, every corner.

Starting point
   Attempt 2: 8.9 % at tt, 15.3 % at ss_cold, 4.8 % at ff_hot, 3.2 % at fs_cold and 14.9 % at sf_hot, the model late at the slow corners.

Runs
   Each variant below was run as the model alone on the wakeup and mode decks, with each corner's card fitted again from the stored records of attempt 2's runs (build/model_C of ``signoff sim signoff/arudriver.toml model --corner C -j 1``, commit 7baa792) and judged against the transistors' wakeup records of the same runs, as the model bench judges them. No new parameter was added, and none was fitted on the wakeup deck.

Variants
   - Surge from the record's peak. The surge started at the peak of the bias record's share, with the area after the peak. The record peaks as the cascodes open, but its decay after the peak is faster than the whole surge's, and the model woke later: 29.5 % at ss_cold and 25.0 % at sf_hot.
   - Cascode sources left floating while the cascodes are shut, so that the pair's and the CMFB's currents charge cs and the Miller caps. 8.2 % at ss_cold but 17.8 % at sf_hot, with the case held at VDD 0.24 us slower than the case held at 0 V.
   - The same, with the CMFB's injection also held off until the cascodes open, since the cmc mirror's diode stands under a vcn cascode. 7.6 % at tt, 10.6 % at ss_cold, 20.5 % at ff_hot, 17.2 % at fs_cold and 1.1 % at sf_hot. The case held at VDD is still the slow one, because the model's cascode sources stay near 0 V, where the transistors' PMOS cascode sources jump by more than 2 V towards VDD (tt) and lift both outputs to 2.3 V through the Miller caps.
   - Only the differential part of the cascode sources left floating, with the CMFB held off. The model woke early everywhere: 19.7 % at tt, 23.9 % at ss_cold, 16.2 % at ff_hot, 18.1 % at fs_cold and 12.1 % at sf_hot. On the transistors the fold's sinks, which run on vbn well before vcn rises, hold the NMOS cascode sources within 0.1 V of VSS while the cascodes are shut (tt), so little differential charge builds up there.

Result
   None of the variants meets the row at every corner, and each is worse than attempt 2 at its worst corner, so none is kept. The model stays as in attempt 2, with 15.3 % at ss_cold as its best figure. What remains is the output stage's start: its gates sit at the floating pairs' levels with both output devices on until the cascodes open, which pulls the outputs together, and the cascode sources then leap towards the rails through the Miller caps. A model of that needs the class-AB stage's and the fold's large-signal start, fitted from a record of those blocks through pd.
