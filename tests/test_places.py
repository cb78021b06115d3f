"""The run-wide ngspice places (benches/lib/places.tcl) and spice.tcl's use of them, through tclsh.

Each case has its own pool folder. Bench processes are tclsh scripts; where spice.tcl starts
ngspice, a stand-in script on PATH plays it (a batch run that sleeps, a session that answers
echo and quit), so no kit or simulator is needed."""

import os
import signal
import stat
import subprocess
import textwrap
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLACES = os.path.join(ROOT, "benches", "lib", "places.tcl")
SPICE = os.path.join(ROOT, "benches", "lib", "spice.tcl")

# ngspice -b DECK: sleeps FAKE_SLEEP s, prints a value; ngspice -i DECK: reads commands (each
# appended to FAKE_LOG where it is set), answers "echo X" with X, ends on quit, and dies (exit
# 3) on "die".
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-b" ]; then
    sleep "${FAKE_SLEEP:-0.5}"
    echo "x = 1"
    exit 0
fi
while read -r line; do
    if [ -n "$FAKE_LOG" ]; then echo "$line" >> "$FAKE_LOG"; fi
    case "$line" in
        quit) exit 0 ;;
        die) exit 3 ;;
        echo*) echo "${line#echo }" ;;
    esac
done
exit 0
"""


@pytest.fixture
def pool(tmp_path):
    folder = tmp_path / "places"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    env = dict(os.environ)
    env.update(
        ADPLL_PLACES=str(folder),
        ADPLL_PLACES_GB="19",
        ADPLL_PLACES_COUNT="8",
        ADPLL_PLACES_POLL="20",
        PATH=f"{bin_dir}:{env.get('PATH', '')}",
        SIGNOFF_DIR=str(tmp_path),
    )
    return {"folder": folder, "env": env, "dir": tmp_path}


def script(body, library=PLACES):
    return f"source {{{library}}}\n" + textwrap.dedent(body)


def script_file(pool, body, library):
    """A bench script in the case's folder: tclsh runs a file, so that an error ends it non-zero."""
    pool["scripts"] = pool.get("scripts", 0) + 1
    path = pool["dir"] / f"bench{pool['scripts']}.tcl"
    path.write_text(script(body, library))
    return str(path)


def tcl(pool, body, library=PLACES, timeout=60, **env):
    run_env = dict(pool["env"], **{k: str(v) for k, v in env.items()})
    return subprocess.run(["tclsh", script_file(pool, body, library)], env=run_env, capture_output=True,
                          text=True, timeout=timeout)


def ok(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def background(pool, body, library=PLACES, **env):
    run_env = dict(pool["env"], **{k: str(v) for k, v in env.items()})
    return subprocess.Popen(["tclsh", script_file(pool, body, library)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, env=run_env, text=True)


def wait_for(path, timeout=20.0):
    end = time.time() + timeout
    while time.time() < end:
        if os.path.exists(path):
            return
        time.sleep(0.02)
    raise AssertionError(f"{path} did not appear within {timeout} s")


def values(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            found[key.strip()] = value.strip()
    return found


# Wait for a request from the event loop, counting timer ticks meanwhile: a wait that blocked the
# event loop would count none.
WAIT = """
proc tick {} { incr ::ticks; after 10 tick }
proc wait_place {id} {
    set ::ticks 0
    after 10 tick
    while {$places::state($id) eq "waiting"} { vwait places::state($id) }
    return $::ticks
}
"""


def hold_the_only_place(pool, flag):
    """Another bench, as a process, that takes the only place, makes FLAG, holds the place for
    1.5 s, prints when it released it, and releases it."""
    return background(pool, f"""
        set id [places::take /run/holder.sp {{-weight 1}} {{}}]
        if {{![places::held $id]}} {{ error "the holder did not get the free place" }}
        close [open {{{flag}}} w]
        after 1500
        puts "released = [clock milliseconds]"
        places::release $id
    """, ADPLL_PLACES_COUNT=1)


def test_second_process_waits_until_the_first_releases(pool):
    flag = pool["dir"] / "first_holds"
    first = hold_the_only_place(pool, flag)
    wait_for(flag)
    second = ok(tcl(pool, WAIT + """
        set asked [clock milliseconds]
        set id [places::take /run/second.sp {-weight 1} {}]
        puts "waited = [expr {![places::held $id]}]"
        puts "ticks = [wait_place $id]"
        puts "granted = [clock milliseconds]"
        puts "state = $places::state($id)"
        places::release $id
    """, ADPLL_PLACES_COUNT=1))
    out, err = first.communicate(timeout=30)
    assert first.returncode == 0, err
    first_values, second_values = values(out), values(second)
    assert second_values["waited"] == "1"
    assert second_values["state"] == "held"
    assert int(second_values["ticks"]) > 10
    released, granted = int(first_values["released"]), int(second_values["granted"])
    assert released <= granted < released + 2000


def test_capacity_by_memory(pool):
    out = ok(tcl(pool, WAIT + """
        set a [places::take /run/a.sp {-weight 3} {}]
        set b [places::take /run/b.sp {-weight 2} {}]
        set c [places::take /run/c.sp {-weight 0.5} {}]
        puts "a = [places::held $a]"
        puts "b = [places::held $b]"
        puts "c = [places::held $c]"
        places::release $a
        wait_place $c
        puts "c_after = [places::held $c]"
        puts "b_after = [places::held $b]"
    """, ADPLL_PLACES_GB=5))
    found = values(out)
    # 3 + 2 fill the 5 GB exactly; 0.5 more does not fit until a gives its 3 back
    assert (found["a"], found["b"], found["c"]) == ("1", "1", "0")
    assert (found["c_after"], found["b_after"]) == ("1", "1")


def test_capacity_by_count(pool):
    out = ok(tcl(pool, WAIT + """
        set ids [lmap name {a b c} { places::take /run/$name.sp {-weight 0.1} {} }]
        puts "held = [join [lmap id $ids {places::held $id}] ,]"
        places::release [lindex $ids 1]
        wait_place [lindex $ids 2]
        puts "after = [join [lmap id [list [lindex $ids 0] [lindex $ids 2]] {places::held $id}] ,]"
    """, ADPLL_PLACES_COUNT=2))
    found = values(out)
    assert found["held"] == "1,1,0"
    assert found["after"] == "1,1"


def test_priority_then_first_come(pool):
    # one place: the holder, then low (first asked), high, low2; releases give high, low, low2
    out = ok(tcl(pool, WAIT + """
        set holder [places::take /run/holder.sp {-weight 1} {}]
        set order {}
        foreach {name priority} {low 0 high 1 low2 0} {
            set id($name) [places::take /run/$name.sp [list -weight 1 -priority $priority] [list apply {{name message} {
                lappend ::order $name
            }} $name]]
        }
        places::release $holder
        foreach step {1 2 3} {
            set before [llength $order]
            while {[llength $order] == $before} { vwait order }
            places::release $id([lindex $order end])
        }
        puts "order = [join $order ,]"
    """, ADPLL_PLACES_COUNT=1))
    assert values(out)["order"] == "high,low,low2"


def test_priority_order_across_processes(pool):
    flag = pool["dir"] / "holds"
    holder = background(pool, f"""
        set id [places::take /run/holder.sp {{-weight 1}} {{}}]
        close [open {{{flag}}} w]
        after 2000
        places::release $id
    """, ADPLL_PLACES_COUNT=1)
    wait_for(flag)
    bench = """
        set asked [clock milliseconds]
        set id [places::take /run/deck.sp [list -weight 1 -priority $::env(PRIORITY)] {}]
        wait_place $id
        puts "granted = [clock milliseconds]"
        after 300
        places::release $id
    """
    low = background(pool, WAIT + bench, ADPLL_PLACES_COUNT=1, PRIORITY=0)
    time.sleep(0.4)
    high = background(pool, WAIT + bench, ADPLL_PLACES_COUNT=1, PRIORITY=1)
    outs = {}
    for name, proc in (("holder", holder), ("low", low), ("high", high)):
        out, err = proc.communicate(timeout=30)
        assert proc.returncode == 0, name + ": " + err
        outs[name] = values(out)
    # low asked first, high second: high runs first
    assert int(outs["high"]["granted"]) < int(outs["low"]["granted"])


def test_lower_request_does_not_pass_a_higher_one_that_does_not_fit(pool):
    out = ok(tcl(pool, WAIT + """
        set big [places::take /run/big.sp {-weight 3} {}]
        set high [places::take /run/high.sp {-weight 3 -priority 1} {}]
        set low [places::take /run/low.sp {-weight 1} {}]
        after 100
        update
        places::look
        puts "high = [places::held $high]"
        puts "low = [places::held $low]"
        places::release $big
        wait_place $high
        wait_place $low
        puts "high_after = [places::held $high]"
        puts "low_after = [places::held $low]"
    """, ADPLL_PLACES_GB=5))
    found = values(out)
    # 1 GB of the 2 left would fit, but the higher request ahead of it waits for 3
    assert (found["high"], found["low"]) == ("0", "0")
    assert (found["high_after"], found["low_after"]) == ("1", "1")


def test_killed_holder_is_dropped(pool):
    flag = pool["dir"] / "holds"
    holder = background(pool, f"""
        set id [places::take /run/killed.sp {{-weight 1}} {{}}]
        close [open {{{flag}}} w]
        after 60000
    """, ADPLL_PLACES_COUNT=1)
    wait_for(flag)
    asked = ok(tcl(pool, """
        set id [places::take /run/next.sp {-weight 1} {}]
        puts "held = [places::held $id]"
    """, ADPLL_PLACES_COUNT=1))
    assert values(asked)["held"] == "0"
    holder.send_signal(signal.SIGKILL)
    holder.wait(timeout=10)
    out = ok(tcl(pool, WAIT + """
        set id [places::take /run/next.sp {-weight 1} {}]
        wait_place $id
        puts "held = [places::held $id]"
        puts "pool = [llength [split [places::show] \\n]]"
    """, ADPLL_PLACES_COUNT=1, timeout=20))
    assert values(out)["held"] == "1"


def test_entry_of_an_ended_process_and_a_stale_lock_are_dropped(pool):
    ended = subprocess.Popen(["true"])
    ended.wait()
    folder = pool["folder"]
    folder.mkdir()
    (folder / "pool").write_text(f"adpll-places 1 5\nheld 4 {ended.pid} {ended.pid} 12345 18.5 0 gone.sp\n")
    (folder / "pool.lock").write_text(f"{ended.pid} 12345")
    out = ok(tcl(pool, """
        set id [places::take /run/next.sp {-weight 2} {}]
        puts "id = $id"
        puts "held = [places::held $id]"
        puts "entries = [llength [split [places::show] \\n]]"
    """, timeout=20))
    found = values(out)
    assert found == {"id": "5", "held": "1", "entries": "1"}
    assert not (folder / "pool.lock").exists()


def test_live_lock_is_not_broken(pool):
    folder = pool["folder"]
    folder.mkdir()
    # this test's own process holds the lock, alive, for the whole case
    start = open(f"/proc/{os.getpid()}/stat").read().rsplit(")", 1)[1].split()[19]
    (folder / "pool.lock").write_text(f"{os.getpid()} {start}")
    done = tcl(pool, """
        set places::lock_limit 500
        places::take /run/next.sp {-weight 1} {}
    """)
    assert done.returncode != 0
    assert "has been held for over" in done.stderr
    assert (folder / "pool.lock").read_text() == f"{os.getpid()} {start}"


def test_too_large_request_fails_at_once(pool):
    began = time.time()
    done = tcl(pool, """
        places::take /run/huge.sp {-weight 19.5} {}
    """)
    assert done.returncode != 0
    assert "more than all places hold (19 GB" in done.stderr
    assert time.time() - began < 5
    # the exact capacity fits
    out = ok(tcl(pool, """
        set id [places::take /run/all.sp {-weight 19} {}]
        puts "held = [places::held $id]"
    """))
    assert values(out)["held"] == "1"


def test_bad_weight_and_option_fail(pool):
    for options, says in (("-weight 0", "weight is GB above 0"), ("-weight huge", "weight is GB above 0"),
                          ("-priority high", "priority is a whole number"), ("-seed 1", "unknown option -seed"),
                          ("-weight", "not option and value pairs")):
        done = tcl(pool, f"places::take /run/x.sp {{{options}}} {{}}\n")
        assert done.returncode != 0 and says in done.stderr, options


@pytest.mark.parametrize("text", [
    "",
    "adpll-places 1 3\nheld 1 100 100 5 two 0 a.sp\n",
    "adpll-places 2 3\n",
    "adpll-places 1 3\nheld 1 100 100 5 1.0 0 a.sp\nheld 1 100 100 5 1.0 0 b.sp\n",
    "adpll-places 1 3\nheld 1 100 100 5 1.0 0\n",
    "adpll-places 1 3\nrunning 1 100 100 5 1.0 0 a.sp\n",
])
def test_garbled_pool_fails_loudly(pool, text):
    folder = pool["folder"]
    folder.mkdir()
    (folder / "pool").write_text(text)
    done = tcl(pool, "places::take /run/x.sp {-weight 1} {}\n")
    assert done.returncode != 0
    assert "is garbled" in done.stderr
    # left as it was, for a person to read
    assert (folder / "pool").read_text() == text


def test_pool_garbled_while_a_deck_waits_stops_the_bench(pool):
    # spice::run with one place held by another process: the pool is garbled while the deck waits
    flag = pool["dir"] / "holds"
    holder = background(pool, f"""
        set id [places::take /run/holder.sp {{-weight 1}} {{}}]
        close [open {{{flag}}} w]
        after 60000
    """, ADPLL_PLACES_COUNT=1)
    try:
        wait_for(flag)
        deck = pool["dir"] / "waiting.sp"
        deck.write_text("* waiting\n.end\n")
        bench = background(pool, f"""
            after 500 {{
                set handle [open [places::path] a]
                puts $handle "garbage"
                close $handle
            }}
            spice::run [list {{{deck}}}] -weight 1
            puts "ran"
        """, library=SPICE, ADPLL_PLACES_COUNT=1)
        out, err = bench.communicate(timeout=30)
        assert bench.returncode != 0
        assert "ran" not in out
        assert "is garbled" in err and "waiting.sp" in err
    finally:
        holder.kill()
        holder.wait()


def test_spice_run_holds_places_for_its_processes(pool):
    """Two benches of two decks each with two places: four decks run two at a time, every entry
    while a deck runs belongs to an ngspice, and the pool is empty at the end."""
    decks = []
    for name in ("a1", "a2", "b1", "b2"):
        path = pool["dir"] / f"{name}.sp"
        path.write_text(f"* {name}\n.end\n")
        decks.append(str(path))
    watch = """
        proc watch {} {
            foreach line [split [places::show] \\n] {
                if {$line eq ""} continue
                set pid [lindex $line 3]
                set name [string trim [lindex [split [places::slurp_cmd $pid] \\0] 0]]
                dict set ::seen [lindex $line 1] $name
                set ::most [expr {max($::most, [llength [split [places::show] \\n]])}]
            }
            after 50 watch
        }
        proc places::slurp_cmd {pid} {
            if {[catch {open /proc/$pid/cmdline r} h]} { return "" }
            set text [read $h]; close $h; return $text
        }
        set ::seen {}
        set ::most 0
        after 0 watch
    """
    bench = watch + """
        set spice::jobs 2
        set logs [spice::run $::env(DECKS) -weight 1]
        foreach deck $::env(DECKS) { puts "[file tail $deck] = [spice::value [dict get $logs $deck] x]" }
        puts "most = $::most"
        puts "holders = [lsort -unique [dict values $::seen]]"
    """
    first = background(pool, bench, library=SPICE, ADPLL_PLACES_COUNT=2, FAKE_SLEEP=1, DECKS=" ".join(decks[:2]))
    second = background(pool, bench, library=SPICE, ADPLL_PLACES_COUNT=2, FAKE_SLEEP=1, DECKS=" ".join(decks[2:]))
    began = time.time()
    outs = []
    for proc in (first, second):
        out, err = proc.communicate(timeout=60)
        assert proc.returncode == 0, err
        outs.append(values(out))
    took = time.time() - began
    for found, names in zip(outs, (("a1.sp", "a2.sp"), ("b1.sp", "b2.sp"))):
        assert all(found[name] == "1" for name in names)
        assert int(found["most"]) <= 2
        # the entries were the ngspice stand-ins' (/bin/sh running it), or the bench's for a moment
        assert set(found["holders"].split()) <= {"/bin/sh", "tclsh", "sh"}, found["holders"]
    # two places for four decks of 1 s: two rounds at least
    assert took >= 2.0
    left = ok(tcl(pool, "puts \"left = [string length [places::show]]\"\n"))
    assert values(left)["left"] == "0"


def test_session_place_held_until_close_and_dropped_when_it_dies(pool):
    deck = pool["dir"] / "sess.sp"
    deck.write_text("* sess\n.end\n")
    second = pool["dir"] / "dies.sp"
    second.write_text("* dies\n.end\n")
    # another bench's request for the only place, as a separate process: held or not, waiting
    # for it first with "wait"
    helper = pool["dir"] / "take.tcl"
    helper.write_text(script(WAIT + """
        set id [places::take /run/other.sp {-weight 1} {}]
        if {[lindex $argv 0] eq "wait"} { wait_place $id }
        puts [places::held $id]
    """))
    out = ok(tcl(pool, f"""
        set deck {{{deck}}}
        set helper {{{helper}}}
        spice::session $deck -weight 2
        puts "reply = [string trim [spice::ask $deck {{echo hello}}]]"
        puts "open = [llength [split [places::show] \\n]]"
        puts "beside = [exec tclsh $helper]"
        spice::close_session $deck
        puts "closed = [string length [places::show]]"
        # a session whose process dies: its place is dropped with no close_session
        set deck {{{second}}}
        spice::session $deck -weight 2
        spice::send $deck die
        catch {{spice::reply $deck}} message
        puts "ended = [string match {{*ended before it answered*}} $message]"
        puts "after = [exec tclsh $helper wait]"
    """, library=SPICE, ADPLL_PLACES_COUNT=1))
    found = values(out)
    assert found["reply"] == "hello"
    assert found["open"] == "1"
    assert found["beside"] == "0"
    assert found["closed"] == "0"
    assert found["ended"] == "1"
    assert found["after"] == "1"


def test_session_later_opens_when_its_place_frees(pool):
    """spice::session_later returns at once while another bench holds the only place, goes on
    running the event loop, and opens the session with its script once the place frees; with a
    free place it opens before it returns."""
    flag = pool["dir"] / "holder_holds"
    deck = pool["dir"] / "later.sp"
    deck.write_text("* later\n.end\n")
    free = pool["dir"] / "free.sp"
    free.write_text("* free\n.end\n")
    holder = hold_the_only_place(pool, flag)
    wait_for(flag)
    out = ok(tcl(pool, WAIT + """
        set ::ticks 0
        after 10 tick
        set ::opened ""
        spice::session_later $::env(DECK) {apply {{deck message} { set ::opened [list $deck $message] }}} -weight 1
        puts "at_once = [expr {$::opened eq {}}]"
        while {$::opened eq ""} { vwait ::opened }
        puts "granted = [clock milliseconds]"
        puts "ticks = $::ticks"
        lassign $::opened deck message
        puts "deck = [expr {$deck eq $::env(DECK)}]"
        puts "message = [expr {$message eq {}}]"
        puts "reply = [string trim [spice::ask $deck {echo hello}]]"
        spice::close_session $deck
        set ::opened ""
        spice::session_later $::env(FREE) {apply {{deck message} { set ::opened [list $deck $message] }}} -weight 1
        puts "free_at_once = [expr {[lindex $::opened 0] eq $::env(FREE)}]"
        spice::close_session $::env(FREE)
        puts "left = [string length [places::show]]"
    """, library=SPICE, ADPLL_PLACES_COUNT=1, DECK=str(deck), FREE=str(free)))
    held, err = holder.communicate(timeout=30)
    assert holder.returncode == 0, err
    found = values(out)
    assert found["at_once"] == "1"
    assert int(found["ticks"]) > 10
    assert int(values(held)["released"]) <= int(found["granted"])
    assert found["deck"] == "1" and found["message"] == "1"
    assert found["reply"] == "hello"
    assert found["free_at_once"] == "1"
    assert found["left"] == "0"


def test_session_later_that_can_never_fit_fails_at_once(pool):
    deck = pool["dir"] / "huge.sp"
    deck.write_text("* huge\n.end\n")
    done = tcl(pool, """
        spice::session_later $::env(DECK) {apply {{deck message} { set ::opened 1 }}} -weight 100
    """, library=SPICE, DECK=str(deck))
    assert done.returncode != 0
    assert "could never start" in done.stderr


SEGMENTS = """
    set ::judged {}
    set ::outcome waiting
    proc judge {stop_at index} {
        lappend ::judged $index
        if {$index == 1 && $::env(FAIL) eq "1"} { error "the judge broke" }
        return [expr {$index == $stop_at}]
    }
    spice::session $::env(DECK) -weight 1
    spice::segments $::env(DECK) {1e-9 2e-9 3e-9} {wrdata w.dat v(a)} [list judge $::env(STOP_AT)] \\
        {apply {{message} { set ::outcome [list done $message] }}}
    puts "at_once = [expr {$::outcome eq {waiting}}]"
    while {$::outcome eq "waiting"} { vwait ::outcome }
    spice::close_session $::env(DECK)
    puts "judged = [join $::judged ,]"
    puts "message = [lindex $::outcome 1]"
"""


@pytest.mark.parametrize("stop_at, fail, judged, sent, message", [
    # locked at the second stop: two judgements, no third stop asked for
    (1, "0", "0,1", ["stop when time > 1e-9", "run", "wrdata w.dat v(a)", "delete all",
                     "stop when time > 2e-9", "resume", "wrdata w.dat v(a)"], ""),
    # never locked: every stop judged, then the run goes to its end with no stop left
    (9, "0", "0,1,2", ["stop when time > 1e-9", "run", "wrdata w.dat v(a)", "delete all",
                       "stop when time > 2e-9", "resume", "wrdata w.dat v(a)", "delete all",
                       "stop when time > 3e-9", "resume", "wrdata w.dat v(a)", "delete all", "resume",
                       "wrdata w.dat v(a)"], ""),
    # a judge that breaks ends the run with its reason
    (9, "1", "0,1", None, "the judge broke"),
])
def test_segments_stop_resume_and_judge(pool, stop_at, fail, judged, sent, message):
    deck = pool["dir"] / "seg.sp"
    deck.write_text("* seg\n.end\n")
    log = pool["dir"] / "fake.log"
    found = values(ok(tcl(pool, SEGMENTS, library=SPICE, DECK=str(deck), STOP_AT=stop_at, FAIL=fail,
                          FAKE_LOG=str(log))))
    assert found["at_once"] == "1"
    assert found["judged"] == judged
    assert found.get("message", "") == message
    commands = [line for line in log.read_text().splitlines()
                if not line.startswith(("echo", "set noaskquit", "quit"))]
    if sent is not None:
        assert commands == sent


def test_session_beside_own_sessions_beyond_capacity_fails(pool):
    deck = pool["dir"] / "s1.sp"
    deck.write_text("* s1\n.end\n")
    done = tcl(pool, f"""
        spice::session {{{deck}}} -weight 1
        spice::session {{{pool['dir'] / 's2.sp'}}} -weight 1
    """, library=SPICE, ADPLL_PLACES_COUNT=1)
    assert done.returncode != 0
    assert "would wait for ever" in done.stderr


def test_weights_by_bench_deck_and_option(pool):
    out = ok(tcl(pool, """
        proc weight {id} { return [lindex [lsearch -inline -index 1 [split [places::show] \\n] $id] 5] }
        proc priority {id} { return [lindex [lsearch -inline -index 1 [split [places::show] \\n] $id] 6] }
        set unweighed [places::take /run/a.sp {} {}]
        places::bench small
        set bench [places::take /run/b.sp {} {}]
        places::weigh /run/c.sp tdc 1
        set deck [places::take /run/c.sp {} {}]
        set option [places::take /run/c.sp {-weight 1.25 -priority 2} {}]
        foreach name {unweighed bench deck option} {
            puts "$name = [weight [set $name]] [priority [set $name]]"
        }
    """))
    found = values(out)
    assert found["unweighed"] == "3.0 0"
    assert found["bench"] == "0.4 0"
    assert found["deck"] == "2.0 1"
    assert found["option"] == "1.25 2"


def test_default_count_is_the_machines_cores_whatever_omp_num_threads(pool):
    env = dict(pool["env"], OMP_NUM_THREADS="1")
    del env["ADPLL_PLACES_COUNT"]
    done = subprocess.run(["tclsh", script_file(pool, 'puts "count = $places::count"\n', PLACES)], env=env,
                          capture_output=True, text=True, timeout=30)
    assert values(ok(done))["count"] == str(len(os.sched_getaffinity(0)))
