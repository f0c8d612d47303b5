// ============================================================================
// legato_loop.sv    real-number model of the MDAC loop and comparator
// ============================================================================

`timescale 1ns / 1ps

module legato_loop (
  input  logic PH1,
  input  logic PH2,

  input  logic rst_p2,
  input  logic atrk_p2,
  input  logic atop_p2,
  input  logic asmp_p2,
  input  logic afb_p2,
  input  logic asum_p2,
  input  logic aref_p2,
  input  logic bsmp_p2,
  input  logic bfb_p2,
  input  logic bsum_p2,
  input  logic bref_p2,

  input  logic rst_p1,
  input  logic atrk_p1,
  input  logic atop_p1,
  input  logic asmp_p1,
  input  logic afb_p1,
  input  logic asum_p1,
  input  logic aref_p1,
  input  logic bfb_p1,
  input  logic bsum_p1,
  input  logic bref_p1,
  input  logic alat_p1,
  input  logic blat_p1,

  output logic Q
);

  // Every value below is normalised to full scale (0.5 V differential).

  localparam realtime SwitchDelay     = 0.1;
  localparam realtime ComparatorDelay = 30.0;
  localparam realtime RegisterDelay   = 1.0;
  localparam real     Pi              = 3.14159265358979323846;
  localparam int      Decisions       = 12;
  localparam int      Parameters      = 14;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  string parameter_names [Parameters] = '{
    "gain_a", "gain_b", "ref_step_a", "ref_step_b", "offset_a", "offset_b",
    "transfer_gain", "transfer_offset", "transfer_noise", "stage_noise",
    "sample_noise", "comp_offset", "comp_noise", "seed"
  };

  real    gain_a, gain_b;
  real    ref_step_a, ref_step_b;
  real    offset_a, offset_b;
  real    transfer_gain, transfer_offset, transfer_noise;
  real    stage_noise, sample_noise;
  real    comp_offset, comp_noise;
  integer noise_state;

  bit [Parameters-1:0] given = '0;
  bit                  configured = 1'b0;

  task automatic set_parameter(input string name, input real value);
    int index;

    index = -1;
    for (int i = 0; i < Parameters; i++) begin
      if (parameter_names[i] == name) index = i;
    end
    if (index < 0) $fatal(1, "legato_loop: unknown parameter %s", name);
    given[index] = 1'b1;

    if      (name == "gain_a")          gain_a          = value;
    else if (name == "gain_b")          gain_b          = value;
    else if (name == "ref_step_a")      ref_step_a      = value;
    else if (name == "ref_step_b")      ref_step_b      = value;
    else if (name == "offset_a")        offset_a        = value;
    else if (name == "offset_b")        offset_b        = value;
    else if (name == "transfer_gain")   transfer_gain   = value;
    else if (name == "transfer_offset") transfer_offset = value;
    else if (name == "transfer_noise")  transfer_noise  = value;
    else if (name == "stage_noise")     stage_noise     = value;
    else if (name == "sample_noise")    sample_noise    = value;
    else if (name == "comp_offset")     comp_offset     = value;
    else if (name == "comp_noise")      comp_noise      = value;
    else                                noise_state     = $rtoi(value);
  endtask

  // Reads +NAME=VALUE for every parameter. seed is an integer.
  task automatic parameters_from_plusargs();
    real value;

    for (int i = 0; i < Parameters; i++) begin
      if ($value$plusargs({parameter_names[i], "=%f"}, value)) begin
        set_parameter(parameter_names[i], value);
      end
    end
  endtask

  task automatic check_parameters();
    string missing;

    missing = "";
    for (int i = 0; i < Parameters; i++) begin
      if (!given[i]) missing = {missing, " ", parameter_names[i]};
    end
    if (missing != "") $fatal(1, "legato_loop: parameters missing:%s", missing);
    if (transfer_noise < 0.0 || stage_noise < 0.0 || sample_noise < 0.0 || comp_noise < 0.0) begin
      $fatal(1, "legato_loop: a noise figure is negative");
    end
    configured = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Seeded Gaussian noise
  // --------------------------------------------------------------------------
  function automatic real uniform();
    return (real'($unsigned($random(noise_state))) + 1.0) / 4294967296.0;
  endfunction

  // Box-Muller, one draw a call
  function automatic real gauss();
    real u1, u2;

    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * Pi * u2);
  endfunction

  function automatic real noise(input real rms);
    return (rms == 0.0) ? 0.0 : rms * gauss();
  endfunction

  // --------------------------------------------------------------------------
  // Switch enables
  // --------------------------------------------------------------------------
  // The clock generator closes a switch while its phase is high and its mode
  // is set. B has no top-plate mode of its own: its top plate samples with bsmp.
  logic en_rst, en_atrk, en_atop, en_asmp, en_afb, en_asum, en_aref;
  logic en_bsmp, en_bfb, en_bsum, en_bref;

  assign en_rst  = (PH2 && rst_p2)  || (PH1 && rst_p1);
  assign en_atrk = (PH2 && atrk_p2) || (PH1 && atrk_p1);
  assign en_atop = (PH2 && atop_p2) || (PH1 && atop_p1);
  assign en_asmp = (PH2 && asmp_p2) || (PH1 && asmp_p1);
  assign en_afb  = (PH2 && afb_p2)  || (PH1 && afb_p1);
  assign en_asum = (PH2 && asum_p2) || (PH1 && asum_p1);
  assign en_aref = (PH2 && aref_p2) || (PH1 && aref_p1);
  assign en_bsmp = PH2 && bsmp_p2;
  assign en_bfb  = (PH2 && bfb_p2)  || (PH1 && bfb_p1);
  assign en_bsum = (PH2 && bsum_p2) || (PH1 && bsum_p1);
  assign en_bref = (PH2 && bref_p2) || (PH1 && bref_p1);

  logic [10:0] enables;

  assign enables = {en_rst, en_atrk, en_atop, en_asmp, en_afb, en_asum, en_aref,
                    en_bsmp, en_bfb, en_bsum, en_bref};

  // --------------------------------------------------------------------------
  // Array configurations
  // --------------------------------------------------------------------------
  typedef enum logic [2:0] {
    Open,
    Tracking,
    Sampling,
    Transfer,
    Amplify,
    Illegal
  } config_e;

  // charge held on an array: a sample, a flipped array's output, or neither
  // while the array still follows its source
  typedef enum logic [1:0] {
    Following,
    Sampled,
    Transferred,
    Amplified
  } charge_e;

  // top, track, Cs to output, Cf to output, top to summing node, Cs to reference
  function automatic config_e array_config(input logic top, input logic trk, input logic smp,
                                           input logic fb, input logic sum, input logic ref_sel);
    unique case ({top, trk, smp, fb, sum, ref_sel})
      6'b000000: return Open;
      6'b110000: return Tracking;
      6'b101100: return Sampling;
      6'b001110: return Transfer;
      6'b000111: return Amplify;
      default:   return Illegal;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Loop state
  // --------------------------------------------------------------------------
  real     vin         = 0.0;
  real     residue     = 0.0;
  real     sample_a    = 0.0;
  real     sample_b    = 0.0;
  real     output_a    = 0.0;
  real     output_b    = 0.0;
  real     latch_a     = 1.0;
  real     latch_b     = 1.0;
  config_e config_a    = Open;
  config_e config_b    = Open;
  charge_e charge_a    = Sampled;
  charge_e charge_b    = Sampled;
  bit      input_on_a  = 1'b0;
  bit      input_on_b  = 1'b0;
  int      conflicts   = 0;
  int      inputs      = 0;
  event    input_taken;

  task automatic conflict(input string what);
    conflicts++;
    $display("%t legato_loop: %s", $realtime, what);
  endtask

  // x0 = g0 vin + e0
  function automatic real transfer(input real x);
    return transfer_gain * x + transfer_offset + noise(transfer_noise);
  endfunction

  // x' = G x - R y + e
  function automatic real amplify(input real x, input real y, input real gain,
                                  input real ref_step, input real offset);
    return gain * x - ref_step * y + offset + noise(stage_noise);
  endfunction

  // An array whose switches open keeps what it followed, with its kT/C.
  task automatic take_sample(input config_e was, input config_e next,
                             inout real sample, inout charge_e charge, inout bit from_input);
    if ((was == Tracking || was == Sampling) && next != was) begin
      sample     = ((was == Tracking) ? vin : residue) + noise(sample_noise);
      charge     = Sampled;
      from_input = (was == Tracking);
    end
  endtask

  // An array that closes into feedback flips its sample onto the OTA output
  // once, and gives the same output while it stays flipped.
  task automatic connect(input string name, input config_e next, input real sample,
                         input real latch, input real gain, input real ref_step,
                         input real offset, inout real out, inout charge_e charge);
    unique case (next)
      Tracking, Sampling: charge = Following;
      Transfer: begin
        if (charge == Sampled) begin
          out    = transfer(sample);
          charge = Transferred;
        end else if (charge != Transferred) begin
          conflict({"array ", name, " enters transfer without a sample"});
        end
      end
      Amplify: begin
        if (charge == Sampled) begin
          out    = amplify(sample, latch, gain, ref_step, offset);
          charge = Amplified;
        end else if (charge != Amplified) begin
          conflict({"array ", name, " amplifies without a sample"});
        end
      end
      Illegal: conflict({"array ", name, " has an illegal switch setting"});
      default: ;
    endcase
  endtask

  function automatic bit in_feedback(input config_e setting);
    return setting == Transfer || setting == Amplify;
  endfunction

  task automatic settle();
    config_e next_a, next_b;

    if (!configured) $fatal(1, "legato_loop: switches move before the parameters are set");
    if ($isunknown(enables)) begin
      conflict("unknown switch enable");
      return;
    end

    next_a = array_config(en_atop, en_atrk, en_asmp, en_afb, en_asum, en_aref);
    next_b = array_config(en_bsmp, 1'b0, en_bsmp, en_bfb, en_bsum, en_bref);

    // samples first, on the output as it was
    take_sample(config_a, next_a, sample_a, charge_a, input_on_a);
    take_sample(config_b, next_b, sample_b, charge_b, input_on_b);

    // A conversion starts when the last input sample is transferred. The
    // array also samples in every gap while it tracks, so no earlier one counts.
    if (next_a == Transfer && charge_a == Sampled && input_on_a) begin
      inputs++;
      start_conversion();
      -> input_taken;
    end

    connect("A", next_a, sample_a, latch_a, gain_a, ref_step_a, offset_a, output_a, charge_a);
    connect("B", next_b, sample_b, latch_b, gain_b, ref_step_b, offset_b, output_b, charge_b);

    // OTA output
    if (en_rst) begin
      residue = 0.0;
      if (in_feedback(next_a) || in_feedback(next_b)) conflict("OTA reset against feedback");
    end else if (in_feedback(next_a) && in_feedback(next_b)) begin
      conflict("both arrays in feedback");
    end else if (in_feedback(next_a)) begin
      residue = output_a;
    end else if (in_feedback(next_b)) begin
      residue = output_b;
    end else if (PH1 || PH2) begin
      conflict("OTA open-loop inside a phase");
    end

    config_a = next_a;
    config_b = next_b;
  endtask

  // Switches settle a little after their enables, so every enable that
  // moves on one edge is seen at once.
  always @(enables) begin
    #(SwitchDelay);
    settle();
  end

  // --------------------------------------------------------------------------
  // Comparator, decision latches and decision register
  // --------------------------------------------------------------------------
  logic ready    = 1'b0;
  logic decision = 1'b0;

  always @(posedge PH1) begin
    ready = 1'b0;
    #(ComparatorDelay);
    if (PH1 === 1'b1) begin
      if (!configured) $fatal(1, "legato_loop: comparator runs before the parameters are set");
      decision = (residue + comp_offset + noise(comp_noise)) >= 0.0;
      ready    = 1'b1;
    end
  end

  always @* begin
    if (PH1 && alat_p1 && ready) latch_a = decision ? 1.0 : -1.0;
    if (PH1 && blat_p1 && ready) latch_b = decision ? 1.0 : -1.0;
  end

  // The register loads at the end of phi1, so Q moves just after PH1 falls.
  initial Q = 1'b0;

  always @(negedge PH1) begin
    ready = 1'b0;
    Q <= #(RegisterDelay) decision;
    record_decision(decision);
  end

  // --------------------------------------------------------------------------
  // Decisions of each conversion
  // --------------------------------------------------------------------------
  // y1 to y12 follow the transfer of the input, y1 in bit 11 as on D.
  logic [11:0] word       = '0;
  int          words      = 0;
  realtime     word_time  = 0.0;
  logic [11:0] partial    = '0;
  int          taken      = Decisions;

  task automatic start_conversion();
    taken   = 0;
    partial = '0;
  endtask

  task automatic record_decision(input logic y);
    if (taken < Decisions) begin
      partial = {partial[10:0], y};
      taken++;
      if (taken == Decisions) begin
        word      = partial;
        words++;
        word_time = $realtime;
      end
    end
  endtask

endmodule
