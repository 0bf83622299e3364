import resource

import numpy as np

from kasdeg.measure import read_wrdata

SETTLED = 4e-9


def main(run):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst = {"vgd_max_v": 0.0, "vds_max_v": 0.0, "vgs_max_v": 0.0, "vdb_max_v": 0.0}
    for vctrl in (0.25, 0.95):
        run.simulate("bank.sp", params={"vc": vctrl}, name=f"bank_{vctrl:g}")
        time, nodes = read_wrdata(run.folder / "bank.txt", 12)
        keep = time >= SETTLED
        gate = [node[keep] for node in nodes[0:4]]
        plate_p = [node[keep] for node in nodes[4:8]]
        plate_n = [node[keep] for node in nodes[8:12]]
        for bit in range(4):
            # series switch between the plates and the two pull-downs to ground
            for drain, source in ((plate_p[bit], plate_n[bit]), (plate_p[bit], 0.0), (plate_n[bit], 0.0)):
                source = np.broadcast_to(source, drain.shape)
                worst["vgd_max_v"] = max(worst["vgd_max_v"], np.max(np.abs(gate[bit] - drain)),
                                         np.max(np.abs(gate[bit] - source)))
                worst["vds_max_v"] = max(worst["vds_max_v"], np.max(np.abs(drain - source)))
                worst["vgs_max_v"] = max(worst["vgs_max_v"], np.max(gate[bit] - np.minimum(drain, source)))
                worst["vdb_max_v"] = max(worst["vdb_max_v"], np.max(np.abs(drain)), np.max(np.abs(source)))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst["cpu_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return worst
