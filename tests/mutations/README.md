# Mutations: every gate can fail

Each `*.yaml` here lists the pass/fail gates of one area of `fustr/` and, for each
gate, the mutations its own fast tests must catch. `make mutants`
(`python3 tests/mutate.py`) applies every mutation, one at a time, to a scratch copy
of the checkout (build/mutants/), runs only that gate's `tests`, and requires at
least one of them to fail; before that it runs each gate's tests on the unmutated
copy and requires them to pass.

```yaml
- gate: blocks.slack            # unique id: area.name
  what: a block passes only with setup and hold slack >= 0 at every corner
  where: fustr/blocks/check.py  # the file holding the gate function
  tests: [tests/test_gates_blocks.py::test_slack]   # pytest args: fast (no tool run)
  mutations:
    - kind: always-pass         # the decision made to pass whatever it is given
      find: "ok = setup >= 0 and hold >= 0"
      replace: "ok = True"
    - kind: one-step            # the limit loosened by one step
      file: fustr/char/bench.yaml   # optional; default: where
      find: "recheck_tolerance: 0.10"
      replace: "recheck_tolerance: 0.11"
```

`find` must occur exactly once in its file (else the list is stale and the check
fails). A mutation that makes the tests fail to import or collect is an error, not
a catch.
