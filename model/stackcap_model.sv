`timescale 1ns / 1ps

// Real-number model of the stackcap macro around its controller: four segments,
// the comparator, the precharge PMOS, the clock path and the output node. VOUT is
// advanced exactly between events, and every toggle of a running S3 adds its
// charge to the output capacitor at once. The parameters are block figures in SI
// units and can each be set by a plusarg of the same name (+seg_g=1.1e-10). The
// controller's energy per clock and per fire depends on its light-load state,
// which the macro has no pin for, so it comes from the controller's core.

module stackcap_model (
  input  logic       clk,
  input  logic [3:0] phase,
  input  logic       run,
  input  logic       run3,
  input  logic       precharge,
  input  logic       clock_on,
  input  logic       light,
  output logic       below,
  output real        vout
);

  function real setting(input string name, input real typical);
    real value;
    if ($value$plusargs({name, "=%g"}, value)) return value;
    return typical;
  endfunction

  // Parameters
  // A bench that changes one of them after time 0 calls update() first, so the
  // interval before the change is integrated with the old value.
  real vin             = setting("vin", 1.2);
  real vref            = setting("vref", 0.6);
  real cload           = setting("cload", 1e-9);
  real load_current    = setting("load_current", 0.0);
  real load_resistance = setting("load_resistance", 0.0);
  real seg_vnl         = setting("seg_vnl", 0.745);
  real seg_g           = setting("seg_g", 110e-12);
  real seg_ratio       = setting("seg_ratio", 0.625);
  real seg_qpar        = setting("seg_qpar", 1.0e-12);
  real seg_ileak       = setting("seg_ileak", 5e-9);
  real seg_ileak_off   = setting("seg_ileak_off", 1e-9);
  real aux_qclock      = setting("aux_qclock", 0.15e-12);
  real aux_qchange     = setting("aux_qchange", 0.015e-12);
  real ctrl_eclock     = setting("ctrl_eclock", 0.3e-12);
  real ctrl_efire      = setting("ctrl_efire", 0.5e-12);
  real ctrl_eclock_light = setting("ctrl_eclock_light", 0.15e-12);
  real ctrl_efire_light  = setting("ctrl_efire_light", 0.4e-12);
  real ctrl_pleak_off  = setting("ctrl_pleak_off", 5e-9);
  real pre_i0          = setting("pre_i0", 1.1e-3);
  real pre_i1          = setting("pre_i1", 0.9e-3);
  real pre_v1          = setting("pre_v1", 0.5);
  real cmp_offset      = setting("cmp_offset", 0.0);
  real cmp_delay       = setting("cmp_delay", 3e-9);

  // Totals since time 0
  // Every input energy is VIN times the charge it took at the time, except the
  // controller's, which is an energy of its own.
  real    input_charge      = 0.0;
  real    input_energy      = 0.0;
  real    ratio_energy      = 0.0;
  real    parasitic_energy  = 0.0;
  real    clock_energy      = 0.0;
  real    leakage_energy    = 0.0;
  real    precharge_energy  = 0.0;
  real    controller_energy = 0.0;
  real    load_energy       = 0.0;
  real    output_charge     = 0.0;
  real    vout_integral     = 0.0;
  real    vout_min          = 0.0;
  real    vout_max          = 0.0;
  longint toggle_count      = 0;
  longint clock_count       = 0;
  longint fire_count        = 0;
  longint change_count      = 0;

  real        last_time = 0.0;
  logic       awake_now = 1'b0;
  logic       precharge_now = 1'b0;
  logic [3:0] last_phase = 4'd0;
  logic       last_run3 = 1'b0;

  initial begin
    vout = 0.0;
    below = 1'b0;
  end

  // Charges drawn from VIN
  function real precharge_current(input real level);
    real current;
    current = pre_i0 + (pre_i1 - pre_i0) * level / pre_v1;
    return (current > 0.0) ? current : 0.0;
  endfunction

  task draw(inout real share, input real charge);
    input_charge += charge;
    input_energy += vin * charge;
    share += vin * charge;
  endtask

  task spend(input real energy);
    input_energy += energy;
    controller_energy += energy;
  endtask

  // Exact linear step
  // dv/dt = (p + q v) / cload gives v(t) = v0 e^x + (p t / cload) g(x) with
  // x = q t / cload, g(x) = (e^x - 1) / x and h(x) = (e^x - 1 - x) / x^2. The
  // series keep both accurate for a load of megaohms, where x is tiny.
  function real grow(input real x);
    if (x < 1e-5 && x > -1e-5) return 1.0 + x / 2.0 + x * x / 6.0;
    return ($exp(x) - 1.0) / x;
  endfunction

  function real grow2(input real x);
    if (x < 1e-3 && x > -1e-3) return 0.5 + x / 6.0 + x * x / 24.0;
    return ($exp(x) - 1.0 - x) / (x * x);
  endfunction

  function real level_after(input real start, input real p, input real q, input real span);
    real x;
    x = q * span / cload;
    return start * $exp(x) + p * span / cload * grow(x);
  endfunction

  function real area_after(input real start, input real p, input real q, input real span);
    real x;
    x = q * span / cload;
    return start * span * grow(x) + p / cload * span * span * grow2(x);
  endfunction

  // Simpson's rule is exact for the linear case and far inside 1e-9 for the
  // slow exponentials of a clock interval; longer ones use the closed form.
  function real square_area_after(input real start, input real p, input real q, input real span);
    real x, middle, finish, settled, offset;
    x = q * span / cload;
    if (x < 0.05 && x > -0.05) begin
      middle = level_after(start, p, q, span / 2.0);
      finish = level_after(start, p, q, span);
      return span / 6.0 * (start * start + 4.0 * middle * middle + finish * finish);
    end
    settled = -p / q;
    offset = start - settled;
    return span * (settled * settled + 2.0 * settled * offset * grow(x) + offset * offset * grow(2.0 * x));
  endfunction

  function real time_to(input real start, input real p, input real q, input real level);
    real settled;
    if (q == 0.0) return (level - start) * cload / p;
    settled = -p / q;
    return cload / q * $ln((level - settled) / (start - settled));
  endfunction

  // Output node between events
  // The load current is a sink to VSS, so it stops at 0 V, and the precharge
  // current stops where its line crosses zero (precharge_zero). Each pass runs
  // to the end of the span or to the next of those two levels below VOUT.
  task advance(input real span);
    real left, step, p, q, finish, boundary, area, precharge_zero, slope;
    logic sinking, charging, crossed;

    slope = (pre_i1 - pre_i0) / pre_v1;
    precharge_zero = (slope < 0.0) ? -pre_i0 / slope : 1e30;

    // Leakage and the controller in power-down
    if (awake_now) begin
      draw(leakage_energy, 4.0 * seg_ileak * span);
    end else begin
      draw(leakage_energy, 4.0 * seg_ileak_off * span);
      spend(ctrl_pleak_off * span);
    end

    left = span;
    for (int pass = 0; pass < 4 && left > 0.0; pass++) begin
      charging = precharge_now && (vout <= precharge_zero);
      sinking = (vout > 0.0) || (charging && precharge_current(0.0) > load_current);

      // A sink that takes all the precharge leaves VOUT at 0 V
      if (!sinking && vout <= 0.0) begin
        vout = 0.0;
        if (charging) draw(precharge_energy, precharge_current(0.0) * left);
        left = 0.0;
      end else begin
        p = (charging ? pre_i0 : 0.0) - (sinking ? load_current : 0.0);
        q = (charging ? slope : 0.0) - ((load_resistance > 0.0) ? 1.0 / load_resistance : 0.0);
        boundary = (vout > precharge_zero && precharge_now) ? precharge_zero : 0.0;
        step = left;
        finish = level_after(vout, p, q, step);
        crossed = (finish < boundary) && (vout > boundary);
        if (crossed) begin
          step = time_to(vout, p, q, boundary);
          finish = boundary;
        end

        area = area_after(vout, p, q, step);
        vout_integral += area;
        if (sinking) load_energy += load_current * area;
        if (load_resistance > 0.0)
          load_energy += square_area_after(vout, p, q, step) / load_resistance;
        if (charging) draw(precharge_energy, pre_i0 * step + slope * area);

        vout = finish;
        left -= step;
      end
      if (vout < vout_min) vout_min = vout;
      if (vout > vout_max) vout_max = vout;
    end
  endtask

  // Bring every total up to now, then take the levels that hold from here on
  task update();
    real now;
    now = $realtime * 1e-9;
    if (now > last_time) advance(now - last_time);
    last_time = now;
    awake_now = (clock_on === 1'b1) || (run === 1'b1);
    precharge_now = (precharge === 1'b1);
  endtask

  always @(clock_on, run, precharge) update();

  // Comparator and clock path
  // The comparator's set-reset latch holds the last decision, so a clock that
  // changes it costs aux_qchange on top of aux_qclock.
  logic decision = 1'b0;
  logic last_decision = 1'b0;

  always @(posedge clk) begin
    update();
    clock_count++;
    draw(clock_energy, aux_qclock);
    spend((light === 1'b1) ? ctrl_eclock_light : ctrl_eclock);
    decision = (vout < vref + cmp_offset);
    if (decision != last_decision) begin
      change_count++;
      draw(clock_energy, aux_qchange);
    end
    last_decision = decision;
    below <= #(cmp_delay * 1e9) decision;
  end

  // Segment toggles
  // The phases and run3 switch together at a falling edge, so they are read 1 ps
  // later. A toggle moves output charge only if S3 ran both before and after
  // the edge: on the edge that starts S3 its pair is still held, and on the one
  // that ends regulation it is already open. Every segment that toggles on one
  // edge sees the VOUT from before the edge.
  real        start_level, delivered;
  int         moved;
  logic [3:0] changed;

  always @(negedge clk) begin
    #0.001;
    update();
    start_level = vout;
    moved = 0;
    changed = phase ^ last_phase;
    for (int k = 0; k < 4; k++)
      if (changed[k] === 1'b1) begin
        moved++;
        draw(parasitic_energy, seg_qpar);
        if (run3 === 1'b1 && last_run3 === 1'b1) begin
          delivered = seg_g * (seg_vnl - start_level);
          output_charge += delivered;
          vout += delivered / cload;
          draw(ratio_energy, seg_ratio * delivered);
        end
      end
    toggle_count += moved;
    if (moved > 0) begin
      fire_count++;
      spend((light === 1'b1) ? ctrl_efire_light : ctrl_efire);
    end
    if (vout < vout_min) vout_min = vout;
    if (vout > vout_max) vout_max = vout;
    last_phase = phase;
    last_run3 = run3;
  end

  // Bench controls
  task set_load(input real current, input real resistance);
    update();
    load_current = current;
    load_resistance = resistance;
  endtask

  task set_vout(input real level);
    update();
    vout = level;
    vout_min = level;
    vout_max = level;
  endtask

  task clear_extremes();
    update();
    vout_min = vout;
    vout_max = vout;
  endtask

  task read_totals(output real charge_in, output real energy_in, output real energy_out,
                             output real present_vout, output longint toggles, output longint clocks,
                             output longint fires);
    update();
    charge_in = input_charge;
    energy_in = input_energy;
    energy_out = load_energy;
    present_vout = vout;
    toggles = toggle_count;
    clocks = clock_count;
    fires = fire_count;
  endtask

endmodule
