cell = ["switch_ref", "diff_pair_ref"]
