# datring_ctrl: lock declared on a stopped ring

A count window whose feedback side never answered its stop handshake ended on the 16-cycle timeout and read the feedback counter's last value. With the ring stopped in lock at N = 16, that value was the previous window's 63 to 65, so locked fell once and then rose again with no oscillator running. Back in the search every window ended the same way, the search has no timeout of its own, and cal_fail was cleared at every restart, so a dead or very slow ring showed no status at all.

A window that ends on the timeout, or whose handshake was never seen, now holds no count. It fails the lock check and the search steps, clears locked, and in the search raises cal_fail and a fault bit (status[7]) before the sequence starts again from START. A second acquisition timeout with no lock between raises both too. The fault bit clears when locked rises, and cal_fail holds until a search keeps a band within its limit. The logic bench stops the ring at eight points of a count window in lock, in bypass and in hold, runs it at a tenth of its rate from lock and from reset, and starts it never or late.
