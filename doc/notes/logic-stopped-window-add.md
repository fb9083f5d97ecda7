# Logic: a restore moved ph while a stopped window still added its last word

**What failed.** With the window's term registered before acc, the logic bench's run of
stopped_search_mode_E3 stopped at the lane's assertion "a code moved inside its settle or count (op
OP_SCANBACK)" at 34 031 ns (`python3 -m dael.logic_bench --params P`, on the work tree between commits
3a420f7 and 5e56050, with a tt characterisation of that tree).

**Cause.** A mode change stops the window in flight, and seq's restore (OP_SCANBACK) waited only for
the measure unit to go idle. The lane adds a window's last term a cycle after the strobe, and counts that
cycle as inside its window, so ph moved in it. The count of a stopped window is never read, so no code
was wrong, but the lane's rule that no code moves inside a window was broken.

**Fix.** seq waits LOCAL_LAG after it stops a window before it issues a restore, as it does after an
operation that writes a code. The logic bench then passed all 20 cases.
