"""A small Manhattan maze router on a track grid per metal layer.

Every routing layer has a preferred direction (Metal1 horizontal, Metal2
vertical and so on), and nets change layer through vias stacked at grid nodes.
Each net is grown as a tree by A* searches from what is already connected to
the nearest unconnected terminal, so the result depends only on the inputs.
"""

from __future__ import annotations

import heapq
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass

import klayout.db as db

from duibias.layout import tech
from duibias.layout.devices import Device, Terminal, draw
from duibias.layout.tech import to_dbu

BUCKET = 2000


class RoutingError(RuntimeError):
    """A net could not be routed."""


@dataclass
class _Shape:
    box: db.Box
    net: str | None


class _Index:
    """Shapes of one layer in square buckets, for near-neighbour queries."""

    def __init__(self) -> None:
        self.buckets: dict[tuple[int, int], list[_Shape]] = {}

    def _keys(self, box: db.Box):
        for bx in range(box.left // BUCKET, box.right // BUCKET + 1):
            for by in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield bx, by

    def add(self, shape: _Shape) -> None:
        for key in self._keys(shape.box):
            self.buckets.setdefault(key, []).append(shape)

    def near(self, box: db.Box) -> list[_Shape]:
        seen: dict[int, _Shape] = {}
        for key in self._keys(box):
            for shape in self.buckets.get(key, ()):
                seen[id(shape)] = shape
        return list(seen.values())


def _gaps(a: db.Box, b: db.Box) -> tuple[int, int, int, int]:
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    ox = min(a.right, b.right) - max(a.left, b.left)
    oy = min(a.top, b.top) - max(a.bottom, b.bottom)
    return dx, dy, ox, oy


def track_pitch(layers, width: float) -> int:
    """Least track pitch in database units: wire width plus the widest wide-metal space."""
    widest_space = max(to_dbu(tech.METAL_SPACE_WIDE[name]) for name in layers)
    return -(-(to_dbu(width) + widest_space) // 10) * 10


class Router:
    """Routes nets in one cell inside area (a db.Box in database units).

    layers must be consecutive metals. Wires are width um wide, at least as wide
    as a via pad, and lie on tracks pitch um apart (by default the width plus
    the widest wide-metal space). Shapes already in the cell take part only once
    added with add_shape, add_device or wire, each with its net (None blocks
    every net).
    """

    def __init__(self, cell: db.Cell, area: db.Box, layers=("Metal1", "Metal2", "Metal3"),
                 width: float = 0.3, pitch: float | None = None,
                 directions: dict[str, str] | None = None,
                 via_cost: int = 4, wrong_way_cost: int = 6) -> None:
        self.cell = cell
        self.layers = tuple(layers)
        if not self.layers:
            raise ValueError("the router needs a layer")
        orders = [tech.metal_order(name) for name in self.layers]
        if orders != list(range(orders[0], orders[0] + len(orders))):
            raise ValueError(f"router layers {self.layers} are not consecutive metals")
        self.directions = {name: ("x" if tech.metal_order(name) % 2 == 0 else "y")
                           for name in self.layers}
        if directions:
            self.directions.update(directions)
        if set(self.directions.values()) - {"x", "y"} or set(self.directions) - set(self.layers):
            raise ValueError(f"bad preferred directions {self.directions}")
        self.vias = [tech.via_between(below, above)
                     for below, above in zip(self.layers, self.layers[1:])]
        self.width = to_dbu(width)
        if self.width % 10:
            raise ValueError("wire width must be a multiple of 10 nm")
        for name in self.layers:
            if self.width < to_dbu(tech.METAL_MIN_WIDTH[name]):
                raise ValueError(f"{width} um wires are too narrow for {name}")
        for rule in self.vias:
            pad = to_dbu(rule.size + 2 * max(rule.enclosure_below, rule.enclosure_above))
            if self.width < pad:
                raise ValueError(f"{width} um wires cannot hold a {rule.name}")
        least_pitch = track_pitch(self.layers, width)
        self.pitch = to_dbu(pitch) if pitch is not None else least_pitch
        if self.pitch < least_pitch:
            raise ValueError(f"pitch {pitch} um is under wire width plus space")
        self.via_cost = via_cost
        self.wrong_way_cost = wrong_way_cost

        step = round(tech.GRID / tech.DBU)
        if any(value % step for value in (area.left, area.bottom, area.right, area.top)):
            raise ValueError(f"routing area {area} is off the {tech.GRID} um grid")
        half = self.width // 2
        self.xs = list(range(area.left + half, area.right - half + 1, self.pitch))
        self.ys = list(range(area.bottom + half, area.top - half + 1, self.pitch))
        if not self.xs or not self.ys:
            raise ValueError("routing area holds no track")
        self.area = area
        self.index = {name: _Index() for name in self.layers}
        self.cut_index = {rule.name: _Index() for rule in self.vias}
        self._clear_nodes: dict = {}
        self._clear_edges: dict = {}
        self._clear_cuts: dict = {}

    # shapes the router must respect

    def add_shape(self, layer: str, box: db.Box, net: str | None) -> None:
        """Register an existing metal or via shape; layers the router does not use are ignored."""
        if layer in self.index:
            self.index[layer].add(_Shape(db.Box(box), net))
        elif layer in self.cut_index:
            self.cut_index[layer].add(_Shape(db.Box(box), net))
        self._forget()

    def add_device(self, device: Device) -> None:
        """Register every metal and via shape of a placed device with its net."""
        for layer, box, net in device.shapes:
            self.add_shape(layer, box, net)

    def wire(self, layer: str, box: db.Box, net: str | None) -> db.Box:
        """Draw a shape into the cell and register it."""
        draw(self.cell, layer, box)
        self.add_shape(layer, box, net)
        return box

    def _forget(self) -> None:
        self._clear_nodes.clear()
        self._clear_edges.clear()
        self._clear_cuts.clear()

    # geometry checks

    def _clear(self, layer: str, box: db.Box, net: str) -> bool:
        """True if box on layer keeps its space to every other net and leaves no notch in its own."""
        space = to_dbu(tech.METAL_SPACE_WIDE[layer])
        own = []
        gapped = False
        for shape in self.index[layer].near(box.enlarged(space, space)):
            dx, dy, _, _ = _gaps(box, shape.box)
            if dx >= space or dy >= space:
                continue
            if shape.net is None or shape.net != net:
                return False
            own.append(shape.box)
            gapped = gapped or dx > 0 or dy > 0
        if not gapped:
            return True

        # A gap to a shape of the own net is fine only where other shapes of
        # the net fill it; the space rules count a notch like a space.
        region = db.Region()
        for shape in own:
            region.insert(shape)
        region.insert(box)
        pairs = region.merged().space_check(space)
        probe = db.Region(box.enlarged(1, 1))
        return pairs.polygons().interacting(probe).is_empty()

    def _cut_box(self, rule: tech.ViaRule, i: int, j: int) -> db.Box:
        size = to_dbu(rule.size)
        x, y = self.xs[i] - size // 2, self.ys[j] - size // 2
        return db.Box(x, y, x + size, y + size)

    def _cut_clear(self, low: int, i: int, j: int) -> bool:
        """True if a via above layer low at node (i, j) keeps the array space to other vias."""
        key = (low, i, j)
        if key not in self._clear_cuts:
            rule = self.vias[low]
            cut = self._cut_box(rule, i, j)
            space = to_dbu(rule.space_array)
            clear = True
            for shape in self.cut_index[rule.name].near(cut.enlarged(space, space)):
                dx, dy, _, _ = _gaps(cut, shape.box)
                if shape.box != cut and dx < space and dy < space:
                    clear = False
                    break
            self._clear_cuts[key] = clear
        return self._clear_cuts[key]

    def _node_box(self, i: int, j: int) -> db.Box:
        half = self.width // 2
        x, y = self.xs[i], self.ys[j]
        return db.Box(x - half, y - half, x + half, y + half)

    def _node_clear(self, state: tuple[int, int, int], net: str) -> bool:
        if state not in self._clear_nodes:
            k, i, j = state
            self._clear_nodes[state] = self._clear(self.layers[k], self._node_box(i, j), net)
        return self._clear_nodes[state]

    def _edge_clear(self, a: tuple[int, int, int], b: tuple[int, int, int], net: str) -> bool:
        key = (a, b) if a < b else (b, a)
        if key not in self._clear_edges:
            box = self._node_box(a[1], a[2]) + self._node_box(b[1], b[2])
            self._clear_edges[key] = self._clear(self.layers[a[0]], box, net)
        return self._clear_edges[key]

    # terminal access

    @staticmethod
    def _span(tracks: list[int], low: int, high: int) -> range:
        return range(bisect_left(tracks, low), bisect_right(tracks, high))

    def _targets(self, layer: str, box: db.Box, net: str) -> list[tuple[int, int, int]]:
        k = self.layers.index(layer)
        least = to_dbu(tech.METAL_MIN_WIDTH[layer])
        found = []
        for i in self._span(self.xs, box.left - self.width, box.right + self.width):
            for j in self._span(self.ys, box.bottom - self.width, box.top + self.width):
                _, _, ox, oy = _gaps(self._node_box(i, j), box)
                if min(ox, oy) >= least and self._node_clear((k, i, j), net):
                    found.append((k, i, j))
        return found

    def _stub(self, layer: str, box: db.Box, net: str) -> list[tuple[int, int, int]]:
        """Join a terminal that holds no grid node to the nearest free node with a short wire."""
        k = self.layers.index(layer)
        half = self.width // 2
        centre = box.center()
        reach = 2 * self.pitch
        candidates = []
        for i in self._span(self.xs, box.left - reach, box.right + reach):
            for j in self._span(self.ys, box.bottom - reach, box.top + reach):
                x, y = self.xs[i], self.ys[j]
                distance = abs(x - centre.x) + abs(y - centre.y)
                candidates.append((distance, i, j))
        for _, i, j in sorted(candidates):
            if not self._node_clear((k, i, j), net):
                continue
            x, y = self.xs[i], self.ys[j]
            # A terminal narrower than a wire is met flush with its edge on the
            # node's side, so the overhang points away from its neighbours.
            if box.width() >= self.width:
                px = min(max(x, box.left + half), box.right - half)
            else:
                px = box.right - half if x < centre.x else box.left + half
            if box.height() >= self.width:
                py = min(max(y, box.bottom + half), box.top - half)
            else:
                py = box.top - half if y < centre.y else box.bottom + half
            for corner in ((x, py), (px, y)):
                legs = [db.Box(min(px, corner[0]) - half, min(py, corner[1]) - half,
                               max(px, corner[0]) + half, max(py, corner[1]) + half),
                        db.Box(min(corner[0], x) - half, min(corner[1], y) - half,
                               max(corner[0], x) + half, max(corner[1], y) + half)]
                if all(self._clear(layer, leg, net) for leg in legs):
                    for leg in legs:
                        self.wire(layer, leg, net)
                    return [(k, i, j)]
        return []

    # search

    def _neighbours(self, state: tuple[int, int, int]):
        k, i, j = state
        along_x = self.directions[self.layers[k]] == "x"
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                preferred = (di != 0) == along_x
                yield (k, ni, nj), (1 if preferred else self.wrong_way_cost), True
        for nk in (k - 1, k + 1):
            if 0 <= nk < len(self.layers):
                yield (nk, i, j), self.via_cost, False

    def _search(self, tree: set, goals: dict, net: str) -> list[tuple[int, int, int]] | None:
        """A* from every tree node to the cheapest goal node, steps counted in tracks."""
        i_low = min(state[1] for state in goals)
        i_high = max(state[1] for state in goals)
        j_low = min(state[2] for state in goals)
        j_high = max(state[2] for state in goals)

        def estimate(state: tuple[int, int, int]) -> int:
            return (max(0, i_low - state[1], state[1] - i_high)
                    + max(0, j_low - state[2], state[2] - j_high))

        cost = {state: 0 for state in tree}
        parent: dict = {}
        heap = [(estimate(state), 0, state) for state in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            _, distance, state = heapq.heappop(heap)
            if distance > cost.get(state, math.inf):
                continue
            if state in goals:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            for following, step, planar in self._neighbours(state):
                total = distance + step
                if total >= cost.get(following, math.inf):
                    continue
                if not self._node_clear(following, net):
                    continue
                if planar and not self._edge_clear(state, following, net):
                    continue
                if not planar and not self._cut_clear(min(state[0], following[0]), state[1], state[2]):
                    continue
                cost[following] = total
                parent[following] = state
                heapq.heappush(heap, (total + estimate(following), total, following))
        return None

    def _draw_path(self, path: list[tuple[int, int, int]], net: str) -> list[tuple[str, db.Box]]:
        drawn = []
        run: list[tuple[int, int, int]] = [path[0]]

        def flush() -> None:
            box = db.Box()
            for state in run:
                box += self._node_box(state[1], state[2])
            layer = self.layers[run[0][0]]
            drawn.append((layer, self.wire(layer, box, net)))

        for previous, state in zip(path, path[1:]):
            if state[0] != previous[0]:
                flush()
                rule = self.vias[min(state[0], previous[0])]
                cut = self._cut_box(rule, state[1], state[2])
                draw(self.cell, rule.name, cut)
                self.cut_index[rule.name].add(_Shape(cut, net))
                drawn.append((rule.name, cut))
                run = [state]
                continue
            turning = len(run) > 1 and (run[-1][1] - run[-2][1], run[-1][2] - run[-2][2]) != \
                (state[1] - previous[1], state[2] - previous[2])
            if turning:
                flush()
                run = [previous]
            run.append(state)
        flush()
        return drawn

    def _fix_area(self, net: str, drawn: list[tuple[str, db.Box]]) -> list[tuple[str, db.Box]]:
        """Lengthen lone via pads that are under the layer's minimum area."""
        patches = []
        for layer in self.layers:
            least = tech.METAL_MIN_AREA[layer] / tech.DBU ** 2
            boxes = [box for name, box in drawn if name == layer]
            if not boxes or least <= 0:
                continue
            region = db.Region()
            for box in boxes:
                region.insert(box)
            for polygon in region.merged().each():
                if polygon.area() >= least:
                    continue
                outline = polygon.bbox()
                touching = [shape for shape in self.index[layer].near(outline)
                            if shape.net == net and shape.box.touches(outline)
                            and not any(shape.box == box for box in boxes)]
                if touching:
                    continue
                along_x = self.directions[layer] == "x"
                across = outline.height() if along_x else outline.width()
                along = outline.width() if along_x else outline.height()
                extra = -(-(math.ceil(least / across) - along) // 10) * 5
                for grow in ((extra, extra), (2 * extra, 0), (0, 2 * extra)):
                    if along_x:
                        patch = db.Box(outline.left - grow[0], outline.bottom,
                                       outline.right + grow[1], outline.top)
                    else:
                        patch = db.Box(outline.left, outline.bottom - grow[0],
                                       outline.right, outline.top + grow[1])
                    if self._clear(layer, patch, net):
                        patches.append((layer, self.wire(layer, patch, net)))
                        break
                else:
                    raise RoutingError(f"net {net}: no room to widen a via pad on {layer} "
                                       f"at {outline}")
        return patches

    def route(self, net: str, terminals) -> list[tuple[str, db.Box]]:
        """Connect terminals of net and return the shapes drawn, as (layer, box).

        terminals are Terminal objects (any one of a terminal's boxes is enough)
        or (layer, box) pairs. Raises RoutingError naming the net if a terminal
        cannot be reached.
        """
        groups: list[tuple[str, list[db.Box]]] = []
        for item in terminals:
            if isinstance(item, Terminal):
                if item.net != net:
                    raise ValueError(f"terminal of net {item.net} given to net {net}")
                groups.append((item.layer, list(item.boxes)))
            else:
                layer, box = item
                groups.append((layer, [box]))
        for layer, boxes in groups:
            if layer not in self.layers:
                raise RoutingError(f"net {net}: terminal on {layer}, which the router does not use")
            for box in boxes:
                self.add_shape(layer, box, net)
        if len(groups) < 2:
            return []

        self._forget()
        targets = []
        for layer, boxes in groups:
            found = []
            for box in boxes:
                found += self._targets(layer, box, net)
            if not found:
                for box in boxes:
                    found = self._stub(layer, box, net)
                    if found:
                        break
            if not found:
                raise RoutingError(f"net {net}: no free track reaches its terminal on {layer} "
                                   f"at {boxes[0]}")
            targets.append(found)
        self._forget()

        drawn: list[tuple[str, db.Box]] = []
        tree = set(targets[0])
        waiting = {index: states for index, states in enumerate(targets) if index > 0}
        while waiting:
            goals = {state: index for index, states in waiting.items() for state in states}
            path = self._search(tree, goals, net)
            if path is None:
                missing = sorted(waiting)[0]
                layer, boxes = groups[missing]
                raise RoutingError(f"net {net}: no path to its terminal on {layer} at {boxes[0]}")
            reached = goals[path[-1]]
            drawn += self._draw_path(path, net)
            tree.update(path)
            tree.update(waiting.pop(reached))
        drawn += self._fix_area(net, drawn)
        return drawn
