"""A grid router for the block's nets on metal3 and metal4."""

import heapq

# routing layers from the lowest, and the direction each prefers (0 along x, 1 along y)
LAYERS = ("met3", "met4")
PREFERRED = {"met3": 0, "met4": 1}

# costs of a step along the preferred direction, across it, and of a via
STEP, ACROSS, VIA = 1.0, 2.0, 6.0


class Blocked(ValueError):
    pass


class Grid:
    """Nodes every pitch nm from origin on each routing layer; each node is free, blocked or owned by a net."""

    def __init__(self, origin, pitch, columns, rows):
        self.x0, self.y0 = origin
        self.pitch = pitch
        self.columns, self.rows = columns, rows
        self.owner = [dict() for _ in LAYERS]
        self.blocked = [set() for _ in LAYERS]

    def point(self, node):
        layer, i, j = node
        return self.x0 + i * self.pitch, self.y0 + j * self.pitch

    def inside(self, i, j):
        return 0 <= i < self.columns and 0 <= j < self.rows

    def block_box(self, layer, box, clear):
        """Blocks every node of layer within clear nm of box (left, bottom, right, top)."""
        k = LAYERS.index(layer)
        left, bottom, right, top = box
        i0 = max(0, -(-(left - clear - self.x0) // self.pitch))
        i1 = min(self.columns - 1, (right + clear - self.x0) // self.pitch)
        j0 = max(0, -(-(bottom - clear - self.y0) // self.pitch))
        j1 = min(self.rows - 1, (top + clear - self.y0) // self.pitch)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                self.blocked[k].add((i, j))

    def free(self, node, net):
        k, i, j = node
        if not self.inside(i, j) or (i, j) in self.blocked[k]:
            return False
        return self.owner[k].get((i, j), net) == net

    def take(self, node, net):
        k, i, j = node
        held = self.owner[k].get((i, j))
        if held is not None and held != net:
            raise Blocked(f"node {node} of {held} taken for {net}")
        self.owner[k][(i, j)] = net

    def neighbours(self, node):
        k, i, j = node
        layer = LAYERS[k]
        for di, dj, axis in ((1, 0, 0), (-1, 0, 0), (0, 1, 1), (0, -1, 1)):
            cost = STEP if PREFERRED[layer] == axis else ACROSS
            yield (k, i + di, j + dj), cost
        for dk in (1, -1):
            if 0 <= k + dk < len(LAYERS):
                yield (k + dk, i, j), VIA


def search(grid, net, sources, targets, limit=400000):
    """Least-cost path from any source node to any target node over nodes free for net; sources is
    {node: entry cost}. Returns the node list, source first, or None when no path exists within limit
    expansions."""
    targets = set(targets)
    if not targets:
        return None
    xs = [i for _, i, _ in targets]
    ys = [j for _, _, j in targets]
    box = (min(xs), max(xs), min(ys), max(ys))

    def guess(node):
        _, i, j = node
        dx = box[0] - i if i < box[0] else i - box[1] if i > box[1] else 0
        dy = box[2] - j if j < box[2] else j - box[3] if j > box[3] else 0
        return (dx + dy) * STEP

    frontier, best, parent = [], {}, {}
    for node, cost in sources.items():
        if grid.free(node, net):
            best[node] = cost
            parent[node] = None
            heapq.heappush(frontier, (cost + guess(node), cost, node))
    expanded = 0
    while frontier and expanded < limit:
        _, cost, node = heapq.heappop(frontier)
        if cost > best.get(node, float("inf")):
            continue
        if node in targets:
            path = [node]
            while parent[path[-1]] is not None:
                path.append(parent[path[-1]])
            return path[::-1]
        expanded += 1
        for after, step in grid.neighbours(node):
            if not grid.free(after, net):
                continue
            total = cost + step
            if total < best.get(after, float("inf")):
                best[after] = total
                parent[after] = node
                heapq.heappush(frontier, (total + guess(after), total, after))
    return None


def route_net(grid, net, pins):
    """Joins the pins of one net, each a list of candidate access nodes, into one tree. Returns the nodes of
    the tree in paths [[node, ...], ...] and the access node chosen for each pin."""
    if len(pins) < 2:
        raise Blocked(f"net {net} has {len(pins)} pin")
    pins = [[node for node in p if grid.free(node, net)] for p in pins]
    if not all(pins):
        raise Blocked(f"net {net}: every way into its pin {[bool(p) for p in pins].index(False) + 1} is taken")
    order = sorted(range(len(pins)), key=lambda p: -len(pins[p]))
    centre_i = sum(n[1] for p in pins for n in p) / sum(len(p) for p in pins)
    centre_j = sum(n[2] for p in pins for n in p) / sum(len(p) for p in pins)
    first = order[0]
    start = min(pins[first], key=lambda n: abs(n[1] - centre_i) + abs(n[2] - centre_j))
    tree = {start}
    chosen = {first: start}
    paths = [[start]]
    rest = list(order[1:])

    def distance(p):
        return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in pins[p] for b in list(tree)[:200])

    while rest:
        rest.sort(key=distance)
        p = rest.pop(0)
        path = search(grid, net, {node: 0.0 for node in pins[p]}, tree)
        if path is None:
            raise Blocked(f"no path for net {net} to its pin {p + 1} of {len(pins)}")
        chosen[p] = path[0]
        paths.append(path)
        tree.update(path)
        for node in path:
            grid.take(node, net)
    for node in paths[0]:
        grid.take(node, net)
    return paths, chosen


def segments(path):
    """A path as runs on one layer [(layer index, (i0, j0), (i1, j1))] and vias [(lower layer index, i, j)]."""
    runs, vias = [], []
    start = prev = path[0]
    direction = None
    for node in path[1:]:
        if node[0] != prev[0]:
            runs.append((prev[0], start[1:], prev[1:]))
            vias.append((min(node[0], prev[0]), node[1], node[2]))
            start, direction = node, None
        else:
            step = (node[1] - prev[1], node[2] - prev[2])
            if direction is not None and step != direction:
                runs.append((prev[0], start[1:], prev[1:]))
                start = prev
            direction = step
        prev = node
    runs.append((prev[0], start[1:], prev[1:]))
    return runs, vias


def longest_run(grid, net, nodes, layer, most):
    """The longest straight run of free nodes, up to most, that starts beside a node of the net on layer and
    leaves it along the layer's preferred direction. The run's nodes are taken for the net. Returns
    (start node, last node, run) or None."""
    k = LAYERS.index(layer)
    steps = ((1, 0), (-1, 0)) if PREFERRED[layer] == 0 else ((0, 1), (0, -1))
    best = None
    for node in sorted(n for n in nodes if n[0] == k):
        for di, dj in steps:
            run = []
            for s in range(1, most + 1):
                after = (k, node[1] + di * s, node[2] + dj * s)
                if not grid.free(after, net) or grid.owner[k].get(after[1:]) is not None:
                    break
                run.append(after)
            if len(run) >= 2 and (best is None or len(run) > len(best[2])):
                best = (node, run[-1], run)
                if len(run) == most:
                    break
        if best is not None and len(best[2]) == most:
            break
    if best is None:
        return None
    for after in best[2]:
        grid.take(after, net)
    return best
