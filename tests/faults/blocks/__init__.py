"""Planted faults on the array's blocks: deliberate test bugs, each applied to a copy of a block's
built views (RUN/blocks/<block>/<top>.gds and <top>.spice, from the flow's `blocks` stage),
never a switch or parameter of the product.

Each fault is one file here (its first lines say what it breaks and which check catches it):
`damage(view, twin, flow)` edits the copies named by `view` (tests/faults/__init__.py:
BlockView) and says what it changed; `twin=True` makes the same damage just inside the check's
limit, which the check must pass.  ROW names the spec row whose figure it gives, ON the blocks'
objects (spec `objects`) it applies to.  The fixed list of (block, fault) pairs, the runner and
the checks are tests/faults/__init__.py's.
"""
