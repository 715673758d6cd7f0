"""Supply routes and matched route pairs of a drawn block's report."""

import re

ROUTE = re.compile(
    r"^route (\S+) (\S+) squares ([0-9.]+)(?: ohm [0-9.]+)? current_ma ([0-9.]+) drop_mv ([0-9.]+)$"
)
MEMBER = re.compile(r"(\S+) (squares|wire_um) ([0-9.]+)")
MAX_DROP_MV = 1.0
TOLERANCE = 0.01


class RouteError(Exception):
    pass


def read_pair(rest, line):
    """Members of one matched group, which must all be given in one unit."""
    members = {}
    units = set()
    position = 0
    for match in MEMBER.finditer(rest):
        if rest[position:match.start()].strip():
            raise RouteError(f"unreadable pair line: {line!r}")
        name, unit, value = match.groups()
        members[name] = float(value)
        units.add(unit)
        position = match.end()
    if rest[position:].strip() or len(members) < 2 or len(units) != 1:
        raise RouteError(f"unreadable pair line: {line!r}")
    return members


def read_report(text):
    """Supply routes keyed by net and name, and matched groups keyed by group name."""
    routes = {}
    pairs = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("route "):
            match = ROUTE.match(line)
            if not match:
                raise RouteError(f"unreadable route line: {line!r}")
            net, name, squares, current, drop = match.groups()
            routes[(net, name)] = (float(squares), float(current), float(drop))
        elif line.startswith("pair "):
            _, group, rest = line.split(" ", 2) if line.count(" ") >= 2 else (line, "", "")
            if not group:
                raise RouteError(f"unreadable pair line: {line!r}")
            pairs[group] = read_pair(rest, line)
    if not routes:
        raise RouteError("no route lines")
    if not pairs:
        raise RouteError("no pair lines")
    return routes, pairs


def high_drops(routes):
    """Supply routes that drop 1 mV or more."""
    return sorted(key for key, (_, _, drop) in routes.items() if drop >= MAX_DROP_MV)


def unequal_pairs(pairs):
    """Groups whose longest and shortest member differ by more than the tolerance."""
    return sorted(group for group, members in pairs.items()
                  if max(members.values()) - min(members.values()) > TOLERANCE * max(members.values()))
