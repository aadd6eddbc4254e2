import heapq
from dataclasses import dataclass, field

from vireo import frame as fr
from vireo.mcml_buf import LayoutError

# Metal2 runs along the Metal2 tracks and Metal3 along the Metal3 tracks; a route changes
# layer only where a track crosses a row. Lengths are in nm.
VIA_COST = 600

# Metal3 on a row beside a bias stripe costs this many times its length, so that signal nets
# keep a free row between them and the stripe.
STRIPE_NEIGHBOUR_COST = 3


@dataclass
class Net:
    name: str
    groups: list
    stripes: tuple = ()
    rail_y: tuple = ()


@dataclass
class Routed:
    """Wires of one net, as node coordinates: Metal2 runs by column, Metal3 runs by row, and vias."""

    metal2: dict = field(default_factory=dict)
    metal3: dict = field(default_factory=dict)
    via1: set = field(default_factory=set)
    via2: set = field(default_factory=set)


class Router:
    def __init__(self, cell, rules, columns, rows, width, metal3_area):
        self.cell = cell
        self.columns = sorted(columns)
        self.rows = sorted(rows)
        self.column_x = {c: fr.nm(fr.m2_track_x(c)) for c in self.columns}
        self.row_y = {j: fr.nm(fr.m3_track_y(j)) for j in self.rows}
        self.width = fr.nm(width)
        r = rules
        self.half2 = fr.nm(max(r.m2_width, r.via1_size + 2 * r.m2_via1_enclosure[0],
                               r.via2_size + 2 * r.m2_via2_enclosure[0]) / 2)
        self.end2 = fr.nm(max(r.via1_size / 2 + r.m2_via1_enclosure[1], r.via2_size / 2 + r.m2_via2_enclosure[1]))
        self.half3 = fr.nm(max(r.m3_width, r.via2_size + 2 * r.m3_via2_enclosure[0]) / 2)
        self.end3 = fr.nm(r.via2_size / 2 + r.m3_via2_enclosure[1])
        self.space2 = fr.nm(r.m2_space)
        self.space3 = fr.nm(r.m3_space)
        self.length2 = fr.nm(r.m2_area / r.m2_width)
        self.length3 = fr.nm(metal3_area / r.m3_width)
        self.via1 = fr.nm(r.via1_size)
        self.via2 = fr.nm(r.via2_size)
        self.metal2 = {c: [] for c in self.columns}
        self.metal3 = {j: [] for j in self.rows}
        self.row_at = {y: j for j, y in self.row_y.items()}
        self.points = {c: set(self.row_y.values()) for c in self.columns}
        self.blocked_rows = {}
        self.row_cost = {}

    # reservations

    def reserve_row(self, row, net):
        """A whole Metal3 row held by one net, such as a bias stripe."""
        self.blocked_rows[row] = net
        self.metal3.setdefault(row, []).append((0, self.width, net))
        for side in (row - 1, row + 1):
            self.row_cost[side] = STRIPE_NEIGHBOUR_COST

    def reserve_column(self, column, low, high, net):
        self.metal2[column].append((low, high, net))

    def add_point(self, column, y):
        if column not in self.points:
            raise LayoutError(f"{self.cell}: track {column} is outside the routing area")
        self.points[column].add(y)

    def free(self, store, key, low, high, net, space):
        for a, b, owner in store.get(key, ()):
            if owner != net and low - b < space and a - high < space:
                return False
        return True

    def free2(self, column, low, high, net):
        return self.free(self.metal2, column, low - self.end2, high + self.end2, net, self.space2)

    def free3(self, row, x0, x1, net):
        if self.blocked_rows.get(row, net) != net:
            return False
        return self.free(self.metal3, row, x0 - self.end3, x1 + self.end3, net, self.space3)

    # search

    def neighbours(self, node, net, ladders):
        kind = node[0]
        if kind == "2":
            _, c, y = node
            ladder, index = ladders[c]
            i = index[y]
            for j in (i - 1, i + 1):
                if 0 <= j < len(ladder):
                    other = ladder[j]
                    if self.free2(c, min(y, other), max(y, other), net.name):
                        yield ("2", c, other), abs(other - y)
            row = self.row_at.get(y)
            if row is not None:
                if row in net.stripes:
                    yield ("S", row), VIA_COST
                elif row not in self.blocked_rows and self.free3(row, self.column_x[c], self.column_x[c], net.name):
                    yield ("3", c, row), VIA_COST
            if y in net.rail_y:
                yield ("R", y), VIA_COST
        elif kind in ("S", "R"):
            y = self.row_y[node[1]] if kind == "S" else node[1]
            for c in self.columns:
                if self.free2(c, y, y, net.name):
                    yield ("2", c, y), VIA_COST
        elif kind == "3":
            _, c, row = node
            position = self.columns.index(c)
            for step in (-1, 1):
                j = position + step
                if 0 <= j < len(self.columns):
                    other = self.columns[j]
                    x0, x1 = sorted((self.column_x[c], self.column_x[other]))
                    if self.free3(row, x0, x1, net.name):
                        yield ("3", other, row), (x1 - x0) * self.row_cost.get(row, 1)
            y = self.row_y[row]
            if self.free2(c, y, y, net.name):
                yield ("2", c, y), VIA_COST

    def search(self, net, tree, targets, ladders):
        best = {node: 0 for node in tree}
        came = {}
        queue = [(0, node) for node in sorted(tree, key=str)]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for other, step in self.neighbours(node, net, ladders):
                total = cost + step
                if total < best.get(other, float("inf")):
                    best[other] = total
                    came[other] = node
                    heapq.heappush(queue, (total, other))
        return None

    def ladders(self):
        result = {}
        for c, points in self.points.items():
            ladder = sorted(points)
            result[c] = (ladder, {y: i for i, y in enumerate(ladder)})
        return result

    def route_net(self, net, ladders):
        routed = Routed()
        groups = [set(group) for group in net.groups]
        tree = set(groups.pop(0))
        while groups:
            targets = set().union(*groups)
            path = self.search(net, tree, targets, ladders)
            if path is None:
                return None
            tree.update(path)
            groups = [group for group in groups if not (group & tree)]
            self.record(routed, path)
        return routed

    def record(self, routed, path):
        for a, b in zip(path, path[1:]):
            if a[0] == "S" or a[0] == "R":
                a, b = b, a
            if a[0] == "2" and b[0] == "2":
                routed.metal2.setdefault(a[1], []).append(tuple(sorted((a[2], b[2]))))
            elif a[0] == "3" and b[0] == "3":
                x0, x1 = sorted((self.column_x[a[1]], self.column_x[b[1]]))
                routed.metal3.setdefault(a[2], []).append((x0, x1))
            elif a[0] == "2" and b[0] == "3":
                routed.via2.add((a[1], b[2]))
                routed.metal2.setdefault(a[1], []).append((a[2], a[2]))
                routed.metal3.setdefault(b[2], []).append((self.column_x[b[1]],) * 2)
            elif a[0] == "3" and b[0] == "2":
                routed.via2.add((b[1], a[2]))
                routed.metal2.setdefault(b[1], []).append((b[2], b[2]))
                routed.metal3.setdefault(a[2], []).append((self.column_x[a[1]],) * 2)
            elif a[0] == "2" and b[0] == "S":
                routed.via2.add((a[1], b[1]))
                routed.metal2.setdefault(a[1], []).append((a[2], a[2]))
            elif a[0] == "2" and b[0] == "R":
                routed.via1.add((a[1], a[2]))
                routed.metal2.setdefault(a[1], []).append((a[2], a[2]))

    # drawn extents

    def merge(self, runs, end, space):
        merged = []
        for low, high in sorted((a - end, b + end) for a, b in runs):
            if merged and low - merged[-1][1] < space:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        return merged

    def settle(self, store, key, runs, end, space, length, net, limit):
        """Runs as drawn, each grown to the layer's least area where its neighbours leave room."""
        drawn = []
        for low, high in self.merge(runs, end, space):
            short = length - (high - low)
            if short > 0:
                grown = None
                for down in sorted(range(0, short + 5, 5), key=lambda d: abs(2 * d - short)):
                    candidate = (low - down, high + short - down)
                    if candidate[0] < limit[0] or candidate[1] > limit[1]:
                        continue
                    if self.free(store, key, *candidate, net, space):
                        grown = candidate
                        break
                if grown is None:
                    return None
                low, high = grown
            drawn.append((low, high))
        return drawn

    def commit(self, net, routed, terminals):
        for c, y in terminals:
            routed.metal2.setdefault(c, []).append((y, y))
            routed.via1.add((c, y))
        height = fr.nm(fr.HEIGHT)
        shapes = {"Metal2": [], "Metal3": []}
        for c, runs in routed.metal2.items():
            drawn = self.settle(self.metal2, c, runs, self.end2, self.space2, self.length2, net, (0, height))
            if drawn is None:
                return None
            shapes["Metal2"] += [(c, low, high) for low, high in drawn]
        for row, runs in routed.metal3.items():
            drawn = self.settle(self.metal3, row, runs, self.end3, self.space3, self.length3, net, (0, self.width))
            if drawn is None:
                return None
            shapes["Metal3"] += [(row, low, high) for low, high in drawn]
        for c, low, high in shapes["Metal2"]:
            self.metal2[c].append((low, high, net))
        for row, low, high in shapes["Metal3"]:
            self.metal3[row].append((low, high, net))
        shapes["Via1"] = sorted(routed.via1)
        shapes["Via2"] = sorted(routed.via2)
        return shapes

    def route(self, nets, terminals, attempts=12):
        """Route every net; on a failure the failed net goes first and all start again."""
        order = list(nets)
        saved = ({c: list(v) for c, v in self.metal2.items()}, {j: list(v) for j, v in self.metal3.items()})
        ladders = self.ladders()
        failed = None
        for _attempt in range(attempts):
            self.metal2 = {c: list(v) for c, v in saved[0].items()}
            self.metal3 = {j: list(v) for j, v in saved[1].items()}
            result = {}
            failed = None
            for name in order:
                routed = self.route_net(nets[name], ladders)
                shapes = None if routed is None else self.commit(name, routed, terminals.get(name, []))
                if shapes is None:
                    failed = name
                    break
                result[name] = shapes
            if failed is None:
                return result
            order.remove(failed)
            order.insert(0, failed)
        raise LayoutError(f"{self.cell}: no route for net {failed} in {attempts} attempts")

    def draw(self, canvas, result):
        for shapes in result.values():
            for c, low, high in shapes["Metal2"]:
                x = self.column_x[c]
                canvas.box("Metal2", fr.um(x - self.half2), fr.um(low), fr.um(x + self.half2), fr.um(high))
            for row, low, high in shapes["Metal3"]:
                y = self.row_y[row]
                canvas.box("Metal3", fr.um(low), fr.um(y - self.half3), fr.um(high), fr.um(y + self.half3))
            for c, y in shapes["Via1"]:
                self.cut(canvas, "Via1", self.column_x[c], y, self.via1)
            for c, row in shapes["Via2"]:
                self.cut(canvas, "Via2", self.column_x[c], self.row_y[row], self.via2)

    def cut(self, canvas, layer, x, y, size):
        half = size // 2
        canvas.box(layer, fr.um(x - half), fr.um(y - half), fr.um(x - half + size), fr.um(y - half + size))
