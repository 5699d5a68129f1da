"""Eulerian circuits (Hierholzer) for the test sequences: abutment pairs, input transitions."""


def euler_circuit(out_edges, start):
    """Vertex sequence of an Eulerian circuit; `out_edges` {v: [w, ...]} is consumed."""
    stack, circuit = [start], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]
