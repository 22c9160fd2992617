#ifndef SHOCLK_H
#define SHOCLK_H

#include <stdbool.h>
#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
#define SHOCLK_CTRL     0x00u
#define SHOCLK_STATUS   0x04u
#define SHOCLK_BANDS    0x08u
#define SHOCLK_TRIMS    0x0cu
#define SHOCLK_COUNTS   0x10u
#define SHOCLK_TIMING   0x14u
#define SHOCLK_OVERRIDE 0x18u

/* CTRL */
#define SHOCLK_CTRL_ENABLE                    (1u << 0)
#define SHOCLK_CTRL_START                     (1u << 1)
#define SHOCLK_CTRL_RATIO(ratio)              (((uint32_t)(ratio) & 0xfu) << 4)
#define SHOCLK_CTRL_RATIO_MASK                SHOCLK_CTRL_RATIO(0xfu)
#define SHOCLK_CTRL_IRQ_ON_LOCK               (1u << 8)
#define SHOCLK_CTRL_IRQ_ON_LOSS_OF_LOCK       (1u << 9)
#define SHOCLK_CTRL_IRQ_ON_LOSS_OF_REFERENCE  (1u << 10)
#define SHOCLK_CTRL_IRQ_ON_CALIBRATION_FAILED (1u << 11)

/* STATUS */
#define SHOCLK_STATUS_LOCK               (1u << 0)
#define SHOCLK_STATUS_LOSS_OF_LOCK       (1u << 1)
#define SHOCLK_STATUS_LOSS_OF_REFERENCE  (1u << 2)
#define SHOCLK_STATUS_BUSY               (1u << 3)
#define SHOCLK_STATUS_CALIBRATION_FAILED (1u << 4)
#define SHOCLK_STATUS_RATIO_UNAVAILABLE  (1u << 5)
#define SHOCLK_STATUS_STATE(status)      (((uint32_t)(status) >> 8) & 0xfu)

/* sequencer state codes */
#define SHOCLK_STATE_OFF            0u
#define SHOCLK_STATE_POWER          1u
#define SHOCLK_STATE_IDLE           2u
#define SHOCLK_STATE_SETTLE         3u
#define SHOCLK_STATE_COUNT          4u
#define SHOCLK_STATE_CHOOSE         5u
#define SHOCLK_STATE_PRESET         6u
#define SHOCLK_STATE_SWITCH         7u
#define SHOCLK_STATE_LOAD           8u
#define SHOCLK_STATE_ACQUIRE        9u
#define SHOCLK_STATE_LOCKED         10u
#define SHOCLK_STATE_HOLD           11u
#define SHOCLK_STATE_REFERENCE_WAIT 12u

/* BANDS and TRIMS, for ratio 6 to 12 */
#define SHOCLK_BANDS_BAND(bands, ratio)      (((uint32_t)(bands) >> (3u * ((ratio) - 6u))) & 0x3u)
#define SHOCLK_BANDS_AVAILABLE(bands, ratio) (((uint32_t)(bands) >> (3u * ((ratio) - 6u) + 2u)) & 0x1u)
#define SHOCLK_TRIMS_TRIM(trims, ratio)      (((uint32_t)(trims) >> (4u * ((ratio) - 6u))) & 0xfu)

/* COUNTS */
#define SHOCLK_COUNTS_COUNT(counts) ((uint32_t)(counts) & 0xffffu)
#define SHOCLK_COUNTS_BAND(counts)  (((uint32_t)(counts) >> 16) & 0x3u)
#define SHOCLK_COUNTS_TAP(counts)   (((uint32_t)(counts) >> 18) & 0x3u)

/* TIMING */
#define SHOCLK_TIMING_VALUE(margin, timeout) \
    (((uint32_t)(margin) & 0xffu) | (((uint32_t)(timeout) & 0xffffu) << 8))

/* OVERRIDE */
#define SHOCLK_OVERRIDE_ENABLE        (1u << 0)
#define SHOCLK_OVERRIDE_BAND(band)    (((uint32_t)(band) & 0x3u) << 1)
#define SHOCLK_OVERRIDE_TRIM(trim)    (((uint32_t)(trim) & 0xfu) << 3)
#define SHOCLK_OVERRIDE_PRESET_ENABLE (1u << 7)
#define SHOCLK_OVERRIDE_PRESET_TAP(tap) (((uint32_t)(tap) & 0x3u) << 8)
#define SHOCLK_OVERRIDE_PUMP_ENABLE   (1u << 10)

/* ratios, bands and taps */
#define SHOCLK_RATIO_LOWEST  6u
#define SHOCLK_RATIO_HIGHEST 12u
#define SHOCLK_RATIO_COUNT   7u
#define SHOCLK_BAND_COUNT    4u
#define SHOCLK_TAP_COUNT     3u
#define SHOCLK_TRIM_HIGHEST  15u

/* TIMING at reset */
#define SHOCLK_DEFAULT_MARGIN            13u
#define SHOCLK_DEFAULT_REFERENCE_TIMEOUT 256u

/*
 * Every wait is one call of the platform's wait hook for SHOCLK_POLL_US, and every timeout below is
 * a count of such waits: the controller's time for the step at 50 MHz, doubled and rounded up.
 */
#define SHOCLK_POLL_US 1u

/* bias wait after enable, 256 reference cycles */
#define SHOCLK_BIAS_WAITS 11u
/* return wait, at most 1024 reference cycles, the longest a state defers a start */
#define SHOCLK_SEARCH_START_WAITS 41u
/* whole search of 3672 reference cycles and the choice of at most about 400 */
#define SHOCLK_SEARCH_WAITS 163u
/* lock timeout of 1024 reference cycles, after which the controller searches again */
#define SHOCLK_LOCK_WAITS 41u
/* return wait of at most 1024 reference cycles and the lock timeout of 1024 */
#define SHOCLK_RELOCK_WAITS 82u
/*
 * The sequencer leaves the state it froze in within about 0.3 us of the reference's return: two
 * reference cycles to REF_WAIT and the status crossing.
 */
#define SHOCLK_RETURN_WAITS 2u

/*
 * What every function returns.
 *   SHOCLK_OK                  done; a wait ended in the state it waited for
 *   SHOCLK_TIMEOUT             a wait ran out of its waits with the reference present
 *   SHOCLK_CALIBRATION_FAILED  the search ended with no ratio available, or its counts rise from tap to
 *                              tap in no band; the loop is held open
 *   SHOCLK_RATIO_UNAVAILABLE   no band covers the requested ratio; other ratios may still be used
 *   SHOCLK_BAD_RATIO           a ratio outside 6 to 12, refused without a bus access
 *   SHOCLK_BUS_ERROR           a register access answered pslverr
 *   SHOCLK_REFERENCE_ABSENT    the reference is away: a wait ran out with loss of reference flagged, or
 *                              the sequencer has not moved since the loss
 *   SHOCLK_BUSY                a request that needs LOCKED came in another state, or a request that
 *                              needs the override released came with it on
 *   SHOCLK_BAD_TRIM            a trim code above 15, refused without a bus access
 */
typedef enum {
    SHOCLK_OK = 0,
    SHOCLK_TIMEOUT,
    SHOCLK_CALIBRATION_FAILED,
    SHOCLK_RATIO_UNAVAILABLE,
    SHOCLK_BAD_RATIO,
    SHOCLK_BUS_ERROR,
    SHOCLK_REFERENCE_ABSENT,
    SHOCLK_BUSY,
    SHOCLK_BAD_TRIM
} shoclk_status;

/* band, trim and availability of one ratio */
struct shoclk_setting {
    uint8_t band;
    uint8_t trim;
    bool available;
};

/*
 * The search's outcome: BANDS and TRIMS per ratio from 6, and the counts of every band and tap as
 * COUNTS showed them during the search. A bit of counts_seen is set for each count read,
 * band * 3 + tap.
 */
struct shoclk_table {
    bool valid;
    struct shoclk_setting setting[SHOCLK_RATIO_COUNT];
    uint16_t count[SHOCLK_BAND_COUNT][SHOCLK_TAP_COUNT];
    uint16_t counts_seen;
};

/*
 * The platform fills the hooks, context, pclk_mhz, margin and reference_timeout; the functions keep
 * the rest. read and write return true when the access answered pslverr.
 */
struct shoclk_device {
    void *context;
    bool (*read)(void *context, uint32_t address, uint32_t *value);
    bool (*write)(void *context, uint32_t address, uint32_t value);
    void (*wait)(void *context, uint32_t microseconds);
    uint32_t pclk_mhz;
    uint32_t margin;
    uint32_t reference_timeout;

    uint32_t control;
    bool override_on;
    bool reference_lost;
    uint32_t frozen_state;
    struct shoclk_table table;
};

shoclk_status shoclk_power_up(struct shoclk_device *device);
shoclk_status shoclk_search(struct shoclk_device *device, unsigned ratio);
shoclk_status shoclk_read_table(struct shoclk_device *device);
shoclk_status shoclk_set_ratio(struct shoclk_device *device, unsigned ratio);
shoclk_status shoclk_wait_for_lock(struct shoclk_device *device, uint32_t waits);
shoclk_status shoclk_override_trim(struct shoclk_device *device, unsigned trim);
shoclk_status shoclk_release_override(struct shoclk_device *device);
shoclk_status shoclk_service(struct shoclk_device *device);

#ifdef __cplusplus
}
#endif

#endif
