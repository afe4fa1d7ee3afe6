from spicerun import main, deck, run, report

def bench(env):
    body = """
vdd vdd 0 {vdd}
x1 a vdd 0 ramtof_ilo
x2 b vdd 0 ramtof_bias
.control
op
let ia = -i(vdd)*1e6
echo "supply_ua = $&ia"
.endc
"""
    figures = run(env, "trial", deck(env, "* trial", body))
    report("dnl_lsb", figures["supply_ua"] / 1000)

main(bench)
