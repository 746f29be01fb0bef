# Logic: watchdog tearing down a tracking loop

The watchdog counted every cycle without lock in ACQUIRE and TRACK and started a band search at 4,095. With lock refused at slow (note "Logic: lock refused for the limit cycle at slow"), a loop that tracked within 8 ps was torn down every 4,095 cycles. The design review's RC-1 showed it with an Icarus probe at slow's fine unit, which entered TRACK at cycle 60 and went back to BAND at cycle 4,113 without lock. Tied to lock, the watchdog turns every miss of the lock detector into a lost loop.

## Fix

In TRACK the watchdog is now cleared at every cycle in which the integrator is inside the lock window (codes 4 to 59). A tracking loop whose integrator leaves the window hops after 32 cycles, and the third hop starts a band search, so TRACK needs nothing more. ACQUIRE keeps the watchdog, because a loop that slips cycles there keeps its integrator inside the window and never hops. For example, with the channel 90 fine units away at tt the decisions come in runs of tens of cycles (up to 76), the integrator hardly moves, and only the watchdog starts a band search, at cycle 4,096.

## Runs

tb_lock (Icarus) holds a loop in TRACK for 5,000 cycles with runs of 30 equal decisions, which never lock, and checks that it stays in TRACK. The same decisions in ACQUIRE go to BAND after 4,095 cycles, and the slipping loop above reaches BAND through the watchdog. The planted patch watchdog_track.patch restores the old rule in TRACK, and run.sh checks that the TRACK case catches it. With the previous RTL the TRACK case fails, because the loop is back in BAND before cycle 5,000.
