# boost listed at ss_1v62_m40 with a value the crafted results do not carry (3.5 is measured)
figures:
  - row: boost
    view: sch
    values: {ss_1v62_m40: 3.0}
    command: crafted (tests/cases/check/one_fail)
items: []
