# lock_window: both flags set at zero phase error behind the detector

The fit's lock window deck (`benches/fit.sh`, detector and lock window driven on `a` and `b` through CMOS drivers, pump attached) read both `early` and `late` high after every compare at tt, for every error from 0 to 600 ps with `a` first and with `b` first. A lock window that is set at zero error never lets the logic see lock.

With `a` and `b` on the same edge at tt (`build/fit/smoke/run/lw_eq.sp`, the same deck cut to 20 ns), `up` and `dn` rose 195 ps after `a` and fell 172 ps later, 367 ps after `a`. The window's own clock (`ack`, `bck`) rose 437 ps after `a`. The sampling flop needs more than the 70 ps that remain between the end of `up` and `ack`, so it takes `up` as still high. The block bench of the lock window drives `up` and `dn` 80 ps after its edge, so it never saw the detector's own 195 ps from `a` to `up`.

The window delay must cover the detector's delay from `a` to `up`, its reset pulse and the flop's setup, with margin at every corner. At tt that is about 150 ps more than the present 437 ps, for example through longer middle stages of both delay chains. The fits at ss 125 C, ss -40 C and ff -40 C read both flags set at zero error as well. The fit failed at this record until the window cleared at zero error (fix in `lock_window-window-delay.md`). The flags of every step are in `build/fit/tt_25C_1v80/lockwin.flags`, from `make model/fits/tt_25C_1v80.fit`.
