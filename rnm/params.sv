// Model parameters of one corner, read once from the file named by +params=FILE
`timescale 1ps/1fs

package rnm_params;

  localparam int TABLE_MAX = 128;

  string corner = "";
  real vdd_v, vmid_v, vcal_v;
  real kpd_v_per_rad, pd_swing_v, sample_delay_s, cp_window_s, cp_delay_s, cp_boost;
  real fine_local_ratio;
  real dco_tc_per_k;
  real vctrl_min_v, vctrl_max_v, lpf_r_ohm, lpf_c1_f, lpf_c2_f;
  real div_delay_s, ring_restart_s, dac_settle_s;
  real dac_drift_tau_s;

  int  dco_count = 0;
  real dco_code[TABLE_MAX];
  real dco_f_hz[TABLE_MAX];
  real dco_k_hz_per_v[TABLE_MAX];

  // detector gain at each dco code, kept for the loop model; the detector model uses the scalar
  int  kpd_count = 0;
  real kpd_code[TABLE_MAX];
  real kpd_table_v[TABLE_MAX];

  // gate line's drift after FAST falls, as a VCTRL step at each dco code
  int  drift_count = 0;
  real drift_code[TABLE_MAX];
  real drift_v[TABLE_MAX];

  int  cp_count = 0;
  real cp_vin_v[TABLE_MAX];
  real cp_iout_a[TABLE_MAX];

  real cp_scale[16];
  bit  cp_scale_seen[16];

  bit loaded = 0;
  int missing = 0;

  function automatic void need(bit seen, string name);
    if (!seen) begin
      $display("FATAL: parameter %s missing from the parameter file", name);
      missing++;
    end
  endfunction

  task automatic load();
    string path, line, name;
    int fd, fields, number;
    real x, y, z;
    bit [31:0] seen;
    bit have_corner;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);

    seen = 0;
    have_corner = 0;
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      number++;
      name = "";
      fields = $sscanf(line, "%s %g %g %g", name, x, y, z);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;

      // corner line comes first
      if (!have_corner) begin
        if (name != "corner") $fatal(1, "%s:%0d: first item is %s, not corner", path, number, name);
        void'($sscanf(line, "%s %s", name, corner));
        have_corner = 1;
        continue;
      end

      // tables
      if (name == "dco") begin
        if (fields != 4) $fatal(1, "%s:%0d: dco needs CODE F KFINE", path, number);
        if (dco_count == TABLE_MAX) $fatal(1, "%s:%0d: dco table too long", path, number);
        dco_code[dco_count] = x; dco_f_hz[dco_count] = y; dco_k_hz_per_v[dco_count] = z;
        dco_count++;
        continue;
      end
      if (name == "kpd") begin
        if (fields != 3) $fatal(1, "%s:%0d: kpd needs CODE KPD", path, number);
        if (kpd_count == TABLE_MAX) $fatal(1, "%s:%0d: kpd table too long", path, number);
        kpd_code[kpd_count] = x; kpd_table_v[kpd_count] = y;
        kpd_count++;
        continue;
      end
      if (name == "dac_drift") begin
        if (fields != 3) $fatal(1, "%s:%0d: dac_drift needs CODE VOLTS", path, number);
        if (drift_count == TABLE_MAX) $fatal(1, "%s:%0d: dac_drift table too long", path, number);
        drift_code[drift_count] = x; drift_v[drift_count] = y;
        drift_count++;
        continue;
      end
      if (name == "cp") begin
        if (fields != 3) $fatal(1, "%s:%0d: cp needs VIN IOUT", path, number);
        if (cp_count == TABLE_MAX) $fatal(1, "%s:%0d: cp table too long", path, number);
        cp_vin_v[cp_count] = x; cp_iout_a[cp_count] = y;
        cp_count++;
        continue;
      end
      if (name == "cp_scale") begin
        if (fields != 3 || x < 0 || x > 15 || x != $rtoi(x))
          $fatal(1, "%s:%0d: cp_scale needs TRIM 0..15 and SCALE", path, number);
        cp_scale[$rtoi(x)] = y; cp_scale_seen[$rtoi(x)] = 1;
        continue;
      end

      // scalars
      if (fields != 2) $fatal(1, "%s:%0d: %s needs one value", path, number, name);
      if (name == "vdd_v") begin vdd_v = x; seen[0] = 1; end
      else if (name == "vmid_v") begin vmid_v = x; seen[1] = 1; end
      else if (name == "vcal_v") begin vcal_v = x; seen[2] = 1; end
      else if (name == "kpd_v_per_rad") begin kpd_v_per_rad = x; seen[3] = 1; end
      else if (name == "pd_swing_v") begin pd_swing_v = x; seen[4] = 1; end
      else if (name == "sample_delay_s") begin sample_delay_s = x; seen[5] = 1; end
      else if (name == "cp_window_s") begin cp_window_s = x; seen[6] = 1; end
      else if (name == "cp_boost") begin cp_boost = x; seen[7] = 1; end
      else if (name == "vctrl_min_v") begin vctrl_min_v = x; seen[8] = 1; end
      else if (name == "vctrl_max_v") begin vctrl_max_v = x; seen[9] = 1; end
      else if (name == "lpf_r_ohm") begin lpf_r_ohm = x; seen[10] = 1; end
      else if (name == "lpf_c1_f") begin lpf_c1_f = x; seen[11] = 1; end
      else if (name == "lpf_c2_f") begin lpf_c2_f = x; seen[12] = 1; end
      else if (name == "div_delay_s") begin div_delay_s = x; seen[13] = 1; end
      else if (name == "ring_restart_s") begin ring_restart_s = x; seen[14] = 1; end
      else if (name == "dac_settle_s") begin dac_settle_s = x; seen[15] = 1; end
      else if (name == "cp_delay_s") begin cp_delay_s = x; seen[16] = 1; end
      // the loop model's figure; the fine path here keeps the secant gain of the dco table
      else if (name == "fine_local_ratio") begin fine_local_ratio = x; seen[17] = 1; end
      else if (name == "dco_tc_per_k") begin dco_tc_per_k = x; seen[18] = 1; end
      else if (name == "dac_drift_tau_s") begin dac_drift_tau_s = x; seen[19] = 1; end
      else $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
    end
    $fclose(fd);

    // completeness
    if (!have_corner) $fatal(1, "%s: no corner line", path);
    need(seen[0], "vdd_v");          need(seen[1], "vmid_v");        need(seen[2], "vcal_v");
    need(seen[3], "kpd_v_per_rad");  need(seen[4], "pd_swing_v");    need(seen[5], "sample_delay_s");
    need(seen[6], "cp_window_s");    need(seen[7], "cp_boost");      need(seen[8], "vctrl_min_v");
    need(seen[9], "vctrl_max_v");    need(seen[10], "lpf_r_ohm");    need(seen[11], "lpf_c1_f");
    need(seen[12], "lpf_c2_f");      need(seen[13], "div_delay_s");  need(seen[14], "ring_restart_s");
    need(seen[15], "dac_settle_s");   need(seen[16], "cp_delay_s");
    need(seen[17], "fine_local_ratio"); need(seen[18], "dco_tc_per_k");
    need(seen[19], "dac_drift_tau_s");  need(drift_count != 0, "dac_drift");
    for (int i = 0; i < 16; i++) if (!cp_scale_seen[i]) need(0, $sformatf("cp_scale %0d", i));
    if (missing != 0) $fatal(1, "%s: %0d parameters missing", path, missing);

    // table shape
    if (dco_count < 9) $fatal(1, "%s: dco table has %0d rows, 9 or more needed", path, dco_count);
    if (dco_code[0] != 0 || dco_code[dco_count - 1] != 1023)
      $fatal(1, "%s: dco table must run from code 0 to 1023", path);
    for (int i = 1; i < dco_count; i++)
      if (dco_code[i] <= dco_code[i - 1]) $fatal(1, "%s: dco codes do not ascend", path);
    if (kpd_count != dco_count) $fatal(1, "%s: kpd table has %0d rows, dco %0d", path, kpd_count, dco_count);
    if (drift_count != dco_count)
      $fatal(1, "%s: dac_drift table has %0d rows, dco %0d", path, drift_count, dco_count);
    for (int i = 0; i < dco_count; i++)
      if (drift_code[i] != dco_code[i])
        $fatal(1, "%s: dac_drift code %0g is not dco code %0g", path, drift_code[i], dco_code[i]);
    if (dac_drift_tau_s <= 0) $fatal(1, "%s: dac_drift_tau_s must be positive", path);
    if (cp_count < 21) $fatal(1, "%s: cp table has %0d rows, 21 or more needed", path, cp_count);
    for (int i = 1; i < cp_count; i++)
      if (cp_vin_v[i] <= cp_vin_v[i - 1]) $fatal(1, "%s: cp inputs do not ascend", path);
    if (lpf_r_ohm <= 0 || lpf_c1_f <= 0 || lpf_c2_f <= 0 || cp_window_s <= 0)
      $fatal(1, "%s: filter and window values must be positive", path);
    if (vctrl_max_v <= vctrl_min_v) $fatal(1, "%s: empty pump output range", path);

    loaded = 1;
  endtask

  // free-running DCO at VMID and its fine gain, linear in code between rows
  function automatic real dco_lookup(real code, bit gain);
    int i;
    real w;
    if (code <= 0) return gain ? dco_k_hz_per_v[0] : dco_f_hz[0];
    if (code >= 1023) return gain ? dco_k_hz_per_v[dco_count - 1] : dco_f_hz[dco_count - 1];
    i = 1;
    while (dco_code[i] < code) i++;
    w = (code - dco_code[i - 1]) / (dco_code[i] - dco_code[i - 1]);
    if (gain) return dco_k_hz_per_v[i - 1] + w * (dco_k_hz_per_v[i] - dco_k_hz_per_v[i - 1]);
    return dco_f_hz[i - 1] + w * (dco_f_hz[i] - dco_f_hz[i - 1]);
  endfunction

  // gate line's drift at a code, linear between rows like the dco table
  function automatic real drift_lookup(real code);
    int i;
    real w;
    if (code <= 0) return drift_v[0];
    if (code >= 1023) return drift_v[drift_count - 1];
    i = 1;
    while (drift_code[i] < code) i++;
    w = (code - drift_code[i - 1]) / (drift_code[i] - drift_code[i - 1]);
    return drift_v[i - 1] + w * (drift_v[i] - drift_v[i - 1]);
  endfunction

  // pump output at TRIM 0 without BOOST, flat beyond the table
  function automatic real cp_lookup(real vin);
    int i;
    if (vin <= cp_vin_v[0]) return cp_iout_a[0];
    if (vin >= cp_vin_v[cp_count - 1]) return cp_iout_a[cp_count - 1];
    i = 1;
    while (cp_vin_v[i] < vin) i++;
    return cp_iout_a[i - 1] + (vin - cp_vin_v[i - 1]) / (cp_vin_v[i] - cp_vin_v[i - 1])
           * (cp_iout_a[i] - cp_iout_a[i - 1]);
  endfunction

endpackage
