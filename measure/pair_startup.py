# ------------------------------------------------------------------------
# pair_startup.py    bias start-up of both channels' followers
# ------------------------------------------------------------------------

from measure import pair_waves, raw, startup, waves


def live_current(plot, name):
    """Follower current of one channel at the operating point with the supply at vdd."""
    live = -float(plot[f"i(vfol{name})"][0])
    if live < startup.LIVE_FLOOR:
        raise waves.MeasureError(f"channel {name.upper()}'s followers draw {live * 1e6:.1f} uA at the operating "
                                 f"point, below the {startup.LIVE_FLOOR * 1e6:.0f} uA floor, so the bias is not live")
    return live


def start_times(operating, transient):
    """{channel: (start in us, live current)} of each channel's followers."""
    time, supply = transient["time"], transient["v(vddfa)"]
    if time.size < 2:
        raise waves.MeasureError("the transient holds fewer than two points")
    result = {}
    for name in pair_waves.CHANNELS:
        live = live_current(operating, name)
        result[name] = (startup.start_us(time, supply, -transient[f"i(vfol{name})"], live), live)
    return result


def measure():
    operating = raw.read(waves.run_file("pair_startup_op.raw"))
    transient = raw.read(waves.run_file("pair_startup.raw"))
    times = start_times(operating, transient)
    figures = {"start_us": max(start for start, _ in times.values())}
    for name, (start, live) in times.items():
        figures[f"start_{name}_us"] = start
        figures[f"live_{name}_ua"] = live * 1e6
    figures["ramp_end_us"] = startup.ramp_end(transient["time"], transient["v(vddfa)"]) * 1e6
    return figures


if __name__ == "__main__":
    waves.main(measure)
