"""Collection-window edge search"""

from collections import namedtuple

# Photon times that bracket one pixel's edge: early reads on the early side, late beyond it
Bracket = namedtuple("Bracket", "early late")


class EdgeSearchError(ValueError):
    pass


def search(probe, estimates, step, resolution, probes=12, reach=None, seen=None):
    """Find the photon time at which every pixel's read changes, all pixels in parallel.

    probe(times) lights pixel k at times[k] and returns one flag a pixel, true where the photon
    read on the early side of that pixel's edge. Each pixel starts at its estimate, walks out
    in doubling steps until its read changes, then halves its bracket to the resolution. A pixel
    that has converged keeps a photon at the middle of its bracket, so every probe lights every
    pixel alike. seen gives one earlier (time, flag) read a pixel, or None, which bounds its
    bracket from the start. The first probe is at the estimates even where an earlier read has
    settled that side, as a check, and a read that contradicts another of the same pixel by more
    than the resolution, early after a late one, stops the search. Reads may disagree by less,
    since a pixel's edge moves a little with the other pixels' photons. Returns one Bracket a
    pixel.
    """
    estimates = list(estimates)
    if not estimates:
        raise EdgeSearchError("no pixels to search")
    if not step > 0 or not resolution > 0:
        raise EdgeSearchError("the step and the resolution must be positive")
    reach = 64 * step if reach is None else reach
    # allow for rounding, since brackets are differences of absolute times
    limit = resolution * (1 + 1e-9)

    early = [None] * len(estimates)
    late = [None] * len(estimates)
    reaches = [step] * len(estimates)
    times = list(estimates)
    latest_early = [None] * len(estimates)
    earliest_late = [None] * len(estimates)

    def record(pixel, time, flag):
        if flag:
            latest_early[pixel] = time if latest_early[pixel] is None else max(latest_early[pixel], time)
        else:
            earliest_late[pixel] = time if earliest_late[pixel] is None else min(earliest_late[pixel], time)
        if (latest_early[pixel] is not None and earliest_late[pixel] is not None
                and latest_early[pixel] - earliest_late[pixel] > limit):
            raise EdgeSearchError(f"pixel {pixel}: read early at {latest_early[pixel]:g}, after a late read at "
                                  f"{earliest_late[pixel]:g}")

    # start from the reads already made
    for pixel, read in enumerate(seen or [None] * len(estimates)):
        if read is None:
            continue
        time, flag = read
        if not isinstance(flag, bool):
            raise EdgeSearchError(f"pixel {pixel}: read {flag!r} is not a flag")
        record(pixel, time, flag)
        if flag:
            early[pixel] = time
        else:
            late[pixel] = time

    for count in range(1, probes + 1):
        flags = list(probe(list(times)))
        if len(flags) != len(times):
            raise EdgeSearchError(f"the probe returned {len(flags)} reads for {len(times)} pixels")

        # narrow each bracket with its read
        for pixel, flag in enumerate(flags):
            if not isinstance(flag, bool):
                raise EdgeSearchError(f"pixel {pixel}: read {flag!r} is not a flag")
            record(pixel, times[pixel], flag)
            if early[pixel] is not None and late[pixel] is not None and late[pixel] - early[pixel] <= limit:
                continue
            if flag:
                early[pixel] = times[pixel] if early[pixel] is None else max(early[pixel], times[pixel])
            else:
                late[pixel] = times[pixel] if late[pixel] is None else min(late[pixel], times[pixel])

        # place the next photons
        for pixel in range(len(times)):
            if early[pixel] is None or late[pixel] is None:
                known = early[pixel] if late[pixel] is None else late[pixel]
                if abs(known - estimates[pixel]) > reach:
                    raise EdgeSearchError(f"pixel {pixel}: no change of read within {reach:g} of its estimate")
                times[pixel] = known + reaches[pixel] if late[pixel] is None else known - reaches[pixel]
                reaches[pixel] *= 2
            else:
                times[pixel] = (early[pixel] + late[pixel]) / 2

        if all(early[pixel] is not None and late[pixel] is not None and late[pixel] - early[pixel] <= limit
               for pixel in range(len(times))):
            return [Bracket(early[pixel], late[pixel]) for pixel in range(len(times))]

    open_pixels = [pixel for pixel in range(len(times))
                   if early[pixel] is None or late[pixel] is None or late[pixel] - early[pixel] > limit]
    raise EdgeSearchError(f"pixels {open_pixels} not within {resolution:g} after {probes} probes")


def middles(brackets):
    """Middle of each bracket, the edge to within half the resolution."""
    return [(bracket.early + bracket.late) / 2 for bracket in brackets]



def shared_offset(probe, estimates, centre, span, passes=4):
    """Offset of the pixels' edges from their estimates, taken as one, from photons spread over a span.

    Pixel k's photon comes at its estimate plus the k-th of evenly spaced points across the span
    about centre, and the count of early reads places the offset within half a spacing, as the
    summed hits of a tester's scan place an edge. A count of none or all moves the span on by
    its width less one spacing, so that an edge between two spans is still found. Returns the
    offset, the spacing and each pixel's (time, flag) read of the last pass.
    """
    estimates = list(estimates)
    count = len(estimates)
    if not count:
        raise EdgeSearchError("no pixels to search")
    if not span > 0:
        raise EdgeSearchError("the span must be positive")
    spacing = span / count

    moved = 0
    for _ in range(passes):
        offsets = [centre - span / 2 + (pixel + 0.5) * spacing for pixel in range(count)]
        times = [estimate + offset for estimate, offset in zip(estimates, offsets)]
        flags = list(probe(times))
        if len(flags) != count:
            raise EdgeSearchError(f"the probe returned {len(flags)} reads for {count} pixels")
        for pixel, flag in enumerate(flags):
            if not isinstance(flag, bool):
                raise EdgeSearchError(f"pixel {pixel}: read {flag!r} is not a flag")
        early = sum(flags)
        if 0 < early < count:
            return centre - span / 2 + early * spacing, spacing, list(zip(times, flags))

        # Pixels whose edges spread wider than the span can read all early in one span and all
        # late in the next. The edges then straddle the boundary of the two spans.
        step = -1 if early == 0 else 1
        if moved == -step:
            return centre + step * (span - spacing) / 2, span - spacing, list(zip(times, flags))
        moved = step
        centre += step * (span - spacing)
    raise EdgeSearchError(f"no edge within {passes} spans of {span:g} about the estimates")
